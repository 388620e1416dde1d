* job_logic: the encoder in the loop
* vm_encoder runs in Icarus through d_cosim with its clock, reset, LOAD and nine words, and drives the
* macro's si, sq, ci5..ci0 and cq5..cq0 at 0 or {vdd12}. Include it at the deck's top level; it needs
* build/logic/vm_encoder.vvp, made from the sources before each run (make codes), because neither
* signoff nor ngspice notices a stale file. vm_encoder must be the only root module, since d_cosim
* takes the first root's ports as its own.
*
* Windows of 4 ns, one rising CLK edge each at 0.4 + 4 k ns; the word changes at the falling edge
* before. States in order: p = 0, 16 ... 112 at a = 0, then p = 0 at a = 15. The pins move about
* 22 ps after an edge (bridge 1 ps, d_cosim 1 ps, ramp 20 ps). Reset pulses from 0.05 to 0.15 ns,
* since an input held low from t = 0 gives Icarus no edge.
*
* The clock runs at 250 MHz, as in the encoder's constraints, with one load a window.
* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set here.

.param jl_tw = 4n             $ one state's window = one clock period
.param jl_t0 = 0.4n           $ first loading edge (start of window 0)
.param jl_tr = 20p            $ rise and fall of the logic pins
.param jl_tedge = 10p         $ edges of the stimulus sources (internal, 0/1 V)

* the nine words: phase code p, amplitude code a
.param jl_p0 = 0    jl_a0 = 0
.param jl_p1 = 16   jl_a1 = 0
.param jl_p2 = 32   jl_a2 = 0
.param jl_p3 = 48   jl_a3 = 0
.param jl_p4 = 64   jl_a4 = 0
.param jl_p5 = 80   jl_a5 = 0
.param jl_p6 = 96   jl_a6 = 0
.param jl_p7 = 112  jl_a7 = 0
.param jl_p8 = 0    jl_a8 = 15

* bit k of n: ngspice has floor() but no modulo
.func jl_bit(n, k) {floor(n/2**k) - 2*floor(n/2**(k+1))}

* One word bit as a 0/1 V PWL: value of state 0 from t = 0, state s from its word time
* te_s = t0 + (s - 0.5)*tw (the falling clock edge before window s).
.subckt jl_wordbit out k=0 v0=0 v1=0 v2=0 v3=0 v4=0 v5=0 v6=0 v7=0 v8=0
vb out 0 pwl(0 {jl_bit(v0,k)}
+ {jl_t0+0.5*jl_tw} {jl_bit(v0,k)} {jl_t0+0.5*jl_tw+jl_tedge} {jl_bit(v1,k)}
+ {jl_t0+1.5*jl_tw} {jl_bit(v1,k)} {jl_t0+1.5*jl_tw+jl_tedge} {jl_bit(v2,k)}
+ {jl_t0+2.5*jl_tw} {jl_bit(v2,k)} {jl_t0+2.5*jl_tw+jl_tedge} {jl_bit(v3,k)}
+ {jl_t0+3.5*jl_tw} {jl_bit(v3,k)} {jl_t0+3.5*jl_tw+jl_tedge} {jl_bit(v4,k)}
+ {jl_t0+4.5*jl_tw} {jl_bit(v4,k)} {jl_t0+4.5*jl_tw+jl_tedge} {jl_bit(v5,k)}
+ {jl_t0+5.5*jl_tw} {jl_bit(v5,k)} {jl_t0+5.5*jl_tw+jl_tedge} {jl_bit(v6,k)}
+ {jl_t0+6.5*jl_tw} {jl_bit(v6,k)} {jl_t0+6.5*jl_tw+jl_tedge} {jl_bit(v7,k)}
+ {jl_t0+7.5*jl_tw} {jl_bit(v7,k)} {jl_t0+7.5*jl_tw+jl_tedge} {jl_bit(v8,k)})
.ends jl_wordbit

* clock: rising 0.5 V crossings at jl_t0 + k*jl_tw, 50% duty
vjl_clk jl_aclk 0 pulse(0 1 {jl_t0-jl_tedge/2} {jl_tedge} {jl_tedge} {jl_tw/2-jl_tedge} {jl_tw})
* reset: a real falling edge after the start (an input held low from t = 0 gives Icarus no edge)
vjl_rst jl_arst 0 pwl(0 1 0.05n 1 {0.05n+jl_tedge} 0 0.15n 0 {0.15n+jl_tedge} 1)
vjl_load jl_aload 0 pwl(0 0 0.2n 0 {0.2n+jl_tedge} 1)
xjl_ph6 jl_aph6 jl_wordbit k=6 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph5 jl_aph5 jl_wordbit k=5 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph4 jl_aph4 jl_wordbit k=4 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph3 jl_aph3 jl_wordbit k=3 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph2 jl_aph2 jl_wordbit k=2 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph1 jl_aph1 jl_wordbit k=1 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_ph0 jl_aph0 jl_wordbit k=0 v0={jl_p0} v1={jl_p1} v2={jl_p2} v3={jl_p3} v4={jl_p4} v5={jl_p5} v6={jl_p6} v7={jl_p7} v8={jl_p8}
xjl_am3 jl_aamp3 jl_wordbit k=3 v0={jl_a0} v1={jl_a1} v2={jl_a2} v3={jl_a3} v4={jl_a4} v5={jl_a5} v6={jl_a6} v7={jl_a7} v8={jl_a8}
xjl_am2 jl_aamp2 jl_wordbit k=2 v0={jl_a0} v1={jl_a1} v2={jl_a2} v3={jl_a3} v4={jl_a4} v5={jl_a5} v6={jl_a6} v7={jl_a7} v8={jl_a8}
xjl_am1 jl_aamp1 jl_wordbit k=1 v0={jl_a0} v1={jl_a1} v2={jl_a2} v3={jl_a3} v4={jl_a4} v5={jl_a5} v6={jl_a6} v7={jl_a7} v8={jl_a8}
xjl_am0 jl_aamp0 jl_wordbit k=0 v0={jl_a0} v1={jl_a1} v2={jl_a2} v3={jl_a3} v4={jl_a4} v5={jl_a5} v6={jl_a6} v7={jl_a7} v8={jl_a8}

* into the digital domain: threshold 0.5 V, 1 ps
ajl_in [jl_aclk jl_arst jl_aload jl_aph6 jl_aph5 jl_aph4 jl_aph3 jl_aph2 jl_aph1 jl_aph0
+ jl_aamp3 jl_aamp2 jl_aamp1 jl_aamp0]
+ [jl_clk jl_rst_n jl_load jl_ph6 jl_ph5 jl_ph4 jl_ph3 jl_ph2 jl_ph1 jl_ph0
+ jl_amp3 jl_amp2 jl_amp1 jl_amp0] jl_a2d
.model jl_a2d adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* the encoder: d_cosim maps the listed nodes onto the module's inputs, then its outputs, in port
* order (clk, rst_n, load, ph[6:0], amp[3:0] -> si, sq, ci[5:0], cq[5:0]), each vector MSB first
ajl_enc [jl_clk jl_rst_n jl_load jl_ph6 jl_ph5 jl_ph4 jl_ph3 jl_ph2 jl_ph1 jl_ph0
+ jl_amp3 jl_amp2 jl_amp1 jl_amp0]
+ [jl_si jl_sq jl_ci5 jl_ci4 jl_ci3 jl_ci2 jl_ci1 jl_ci0 jl_cq5 jl_cq4 jl_cq3 jl_cq2 jl_cq1 jl_cq0] jl_vm_encoder
.model jl_vm_encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vm_encoder.vvp"] delay=1p

* onto the macro's logic pins, 0 or {vdd12}, 20 ps ramps (an unknown bit would sit at mid-supply)
ajl_out [jl_si jl_sq jl_ci5 jl_ci4 jl_ci3 jl_ci2 jl_ci1 jl_ci0 jl_cq5 jl_cq4 jl_cq3 jl_cq2 jl_cq1 jl_cq0]
+ [si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0] jl_d2a
.model jl_d2a dac_bridge out_low=0 out_high={vdd12} out_undef={vdd12/2} t_rise={jl_tr} t_fall={jl_tr}
