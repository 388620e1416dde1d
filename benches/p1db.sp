* p1db: gain compression at 26 GHz and the 1 dB compression point
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}

* drive stepping -3, +1 and +5 dBm available from the 100 ohm port
* Vs = sqrt(8 x 100 ohm x P) peak, open circuit, split over the two halves. One copy takes the
* three levels in turn, a third of the work of three copies.
.param vs_m3=sqrt(0.8*10^(-0.3)) vs_p1=sqrt(0.8*10^(0.1)) vs_p5=sqrt(0.8*10^(0.5))
vamp amp 0 pwl(0 {vs_m3} 0.6077n {vs_m3} 0.6277n {vs_p1} 1.0308n {vs_p1} 1.0508n {vs_p5})
bsp sp0 0 v = v(amp)/2*sin(2*pi*26e9*time)
bsn sn0 0 v = -v(amp)/2*sin(2*pi*26e9*time)
vspac sp sp0 dc 0 ac 0.5
vsnac sn sn0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp outn vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}

.control
set num_threads=1
op
foreach c si sq ci cq
  let code = v(x0.{$c}_code)
  echo "code_{$c} = $&code"
end

* small-signal gain, RFOUT against half the source voltage
ac lin 1 26e9 26e9
let gss = db(2*mag(v(outp) - v(outn)))
set gss_db = "$&gss"
echo "gain_ss_26_db = $gss_db"

* fundamental over eight periods at the end of each level, 16 points a period
save outp outn
tran 2.403846154p 1.4538n 0 2p
linearize v(outp) v(outn)
let w = 2*pi*26e9
let vd = v(outp) - v(outn)
let c = vd*cos(w*time)
let s = vd*sin(w*time)
let pin = vector(3)*4 - 3
let comp = vector(3)
let first = vector(3)
let first[0] = 0.3e-9
let first[1] = 0.7231e-9
let first[2] = 1.1462e-9
let k = 0
foreach p m3 p1 p5
  let i1 = floor(first[k]/2.403846154e-12 + 0.5)
  let i2 = i1 + 127
  let a = 2*mean(c[i1,i2])
  let b = 2*mean(s[i1,i2])
  let vs = sqrt(0.8*10^(pin[k]/10))
  let comp[k] = 20*log10(2*sqrt(a*a + b*b)/vs) - $gss_db
  let ck = comp[k]
  echo "compression_{$p}dbm_db = $&ck"
  let k = k + 1
end

* input P1dB from the parabola through the three levels, output P1dB on 100 ohm by the same gain
let d1 = (comp[1] - comp[0])/4
let d2 = (comp[2] - comp[1])/4
let qa = (d2 - d1)/8
let qb = (d1 + d2)/2
let qc = comp[1] + 1
let disc = qb*qb - 4*qa*qc
let x1 = 2*qc/(-qb + sqrt(disc))
let p1in = pin[1] + x1
let p1out = p1in + $gss_db - 1
echo "p1db_in_dbm = $&p1in"
echo "p1db_out_dbm = $&p1out"
.endc
.end
