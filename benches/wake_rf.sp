* wake_rf: gain and phase at 26 GHz after EN rises
.include fixture.sp
.include codebits.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
.param ten=1n tedge=20p f0=26e9
.csparam ten={ten}
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
iiref 0 iref {iref}

* EN low from the operating point on, high from ten
* The transient starts from the power-down operating point, which is the settled power-down, so
* the window before EN rises only lets the source's own start pass.
ven en 0 dc 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd12})

* the macro in the reference state, trim at mid-scale, -20 dBm available
vsp sp 0 dc 0 sin(0 0.0447 {f0})
vsn sn 0 dc 0 sin(0 -0.0447 {f0})
xsrc sp sn rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits
+ si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16

.control
set num_threads=1

* run from power-down, 16 points a carrier period
* Nodes between devices that are off in power-down are held by leakage alone, and a gmin of 0.1 nS
* stands in for it, as in the supplies deck. Against the 100 ohm ports it moves nothing at RF.
* 16 points a period raise the frequency that the integration sees by 1.3 %. At reltol 1e-4 the
* truncation error holds the steps near 1.8 ps and rejects a quarter of them, while 1e-3 keeps the
* 2.4 ps grid and halves the minutes. Each moves the gain and phase by a fixed amount (0.06 dB and
* 1.1 deg between the two at tt), which the measurement against the run's own end removes.
option gmin=1e-10 reltol=1e-3
save outp outn sp sn vcc#branch
let tstop = ten + 250e-9
tran 2.403846154p $&tstop 0 2.403846154p
let ipd = -1e6*i(vcc)[0]
let ion = -1e3*i(vcc)[length(time)-1]
echo "vcc_current_pd_ua = $&ipd"
echo "vcc_current_on_ma = $&ion"

* demodulate over a sliding window of one carrier period
* avg() is the running mean, so a window's sum is the difference of two running sums. The floor
* under the gain keeps db() defined where power-down leaves no differential output.
linearize v(outp) v(outn) v(sp) v(sn)
let w = 2*pi*26e9
let n = length(time)
let m = 16
let idx = vector(n) + 1
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let xo = avg(vo*cos(w*time))*idx
let yo = avg(vo*sin(w*time))*idx
let xi = avg(vi*cos(w*time))*idx
let yi = avg(vi*sin(w*time))*idx
let ho = (xo[m,n-1] - xo[0,n-1-m]) - j(yo[m,n-1] - yo[0,n-1-m])
let hi = (xi[m,n-1] - xi[0,n-1-m]) - j(yi[m,n-1] - yi[0,n-1-m])
let h = 2*ho/hi
let tw = time[m,n-1]
let gw = db(mag(h) + 1e-12)

* take the settled values from the last 10 ns
* The drift from the 10 ns before shows whether the run was long enough.
let k10 = floor(10e-9/(time[1] - time[0]))
let nw = length(tw)
let hset = mean(h[nw-k10,nw-1])
let hbefore = mean(h[nw-2*k10,nw-k10-1])
let gset = db(hset)
let pset = 180/pi*ph(hset)
let gdrift = gset - db(hbefore)
let pdrift = 180/pi*ph(hset/hbefore)
echo "gain_settled_db = $&gset"
echo "phase_settled_deg = $&pset"
echo "gain_end_drift_db = $&gdrift"
echo "phase_end_drift_deg = $&pdrift"

* find the last window outside 0.2 dB and 1 deg of them, from EN's edge
let gerr = gw - gset
let perr = 180/pi*ph(h/hset)
let tgn = vecmax(tw*(abs(gerr) gt 0.2))
let tph = vecmax(tw*(abs(perr) gt 1))
let tgns = 1e9*(tgn - ten)
let tphs = 1e9*(tph - ten)
let twake = tgns
if tphs > tgns
  let twake = tphs
end
echo "gain_wake_ns = $&tgns"
echo "phase_wake_ns = $&tphs"
echo "wake_rf_ns = $&twake"
.endc
.end
