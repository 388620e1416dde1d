* noise: noise figure at 26 GHz, an estimate from .noise
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}

* balanced drive from one source
* The noise input must be one independent source, so the two halves of the 100 ohm port are
* driven by noiseless controlled sources. Vin is the port's open-circuit differential voltage.
vin vd 0 dc 0 ac 1
esp sp 0 vd 0 0.5
esn sn 0 vd 0 -0.5
x0 vcc vdd12 sp sn outp outn vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}

* circuit temperature, for the source resistors' own noise
btemp tk 0 v = temper + 273.15

.control
set num_threads=1
op
foreach c si sq ci cq
  let code = v(x0.{$c}_code)
  echo "code_{$c} = $&code"
end
let tk = v(tk)
set tkelvin = "$&tk"

* gain, RFOUT against half the source voltage as the other benches take it
ac lin 1 26e9 26e9
let g = db(2*(v(outp) - v(outn)))
echo "gain_26_db = $&g"

* input-referred noise against the 100 ohm port's thermal noise at 290 K
* The next stage's pair is part of the load, so its own noise at RFOUT is counted in. The port's
* resistors make their noise at the corner's temperature, so their share is replaced by that of
* 290 K, the reference a noise figure is defined at.
noise v(outp, outn) vin lin 1 26e9 26e9
setplot noise1
let vn = inoise_spectrum
let vs2 = 4*1.380649e-23*290*100
let vs2_corner = 4*1.380649e-23*$tkelvin*100
let nf = 10*log10((vn^2 - vs2_corner + vs2)/vs2)
let onv = 1e9*onoise_spectrum
echo "noise_out_26_nv = $&onv"
echo "nf_26_db = $&nf"
.endc
.end
