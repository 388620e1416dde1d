* lin: compression at -12 dBm
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
* -12 dBm available from 100 ohm: Vs = sqrt(8 x 100 x 63.1 uW) = 0.2247 V peak, open circuit
.param vs_pk=0.2247
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5 sin(0 {vs_pk/2} 26e9)
vsn sn 0 dc 0 ac 0.5 180 sin(0 {-vs_pk/2} 26e9)
* states p = 0 and 16
x0 vcc vdd12 sp sn outp0 outn0 vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
x16 vcc vdd12 sp sn outp16 outn16 vm_dut si={st16_0_si} sq={st16_0_sq} ci={st16_0_ci} cq={st16_0_cq}
.control
set num_threads=1

* take the small-signal gain from AC
option keepopinfo
ac lin 1 26e9 26e9
let gss0 = db(2*mag(v(outp0) - v(outn0)))
let gss16 = db(2*mag(v(outp16) - v(outn16)))
set acplot = $curplot

* print the codes found on the pins
* Read them from the operating point that ac keeps, to avoid solving it a second time.
setplot previous
foreach p 0 16
  foreach c si sq ci cq
    let code = v(x{$p}.{$c}_code)
    echo "code_p{$p}_{$c} = $&code"
  end
end

* take the fundamental over 0.25 to 0.75 ns, 13 whole periods
* 0.5 ps steps: 1 ps moved the job bench's gains by under 0.02 dB against 0.5 ps
* Starting at 0.25 ns rather than 0.5 ns moved the gains at tt by about 0.0001 dB.
save outp0 outn0 outp16 outn16
tran 0.5p 0.75n 0.25n 0.5p
linearize v(outp0) v(outn0) v(outp16) v(outn16)
let w = 2*pi*26e9
let c = cos(w*time)
let s = sin(w*time)
let worst = 0
foreach p 0 16
  let vd = v(outp{$p}) - v(outn{$p})
  let a = 2*mean(vd*c)
  let b = 2*mean(vd*s)
  let glg = 20*log10(sqrt(a*a + b*b)/(0.2247/2))
  let gsm = {$acplot}.gss{$p}
  let dg = glg - gsm
  echo "gain_ss_p{$p}_db = $&gsm"
  echo "gain_m12dbm_p{$p}_db = $&glg"
  echo "gain_delta_p{$p}_db = $&dg"
  if abs(dg) > abs(worst)
    let worst = dg
  end
end
echo "gain_delta_db = $&worst"
.endc
.end
