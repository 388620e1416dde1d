* iip3: two-tone third-order intercept around 26 GHz
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}

* two tones 1 GHz apart, -15 dBm available each from the 100 ohm port
* Every product falls on a whole number of periods in the 2 ns window.
.param vs_tone=sqrt(0.8*10^(-1.5))
vsp sp 0 dc 0 sin(0 {vs_tone/2} 25.5e9)
vsp2 sp2 sp dc 0 sin(0 {vs_tone/2} 26.5e9)
vsn sn 0 dc 0 sin(0 {-vs_tone/2} 25.5e9)
vsn2 sn2 sn dc 0 sin(0 {-vs_tone/2} 26.5e9)
x0 vcc vdd12 sp2 sn2 outp outn vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}

.control
set num_threads=1
op
foreach c si sq ci cq
  let code = v(x0.{$c}_code)
  echo "code_{$c} = $&code"
end

* tones and third-order products over 0.4 to 2.4 ns
save outp outn
tran 1p 2.4n 0.4n 1p
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let pt = -15
foreach f 245 255 265 275
  let w = 2*pi*$f*1e8
  let a = 2*mean(vd*cos(w*time))
  let b = 2*mean(vd*sin(w*time))
  let p{$f} = 20*log10(sqrt(a*a + b*b))
end
let im3lo = p255 - p245
let im3hi = p265 - p275
let iip3lo = pt + im3lo/2
let iip3hi = pt + im3hi/2
let iip3 = iip3lo
if iip3hi < iip3lo
  let iip3 = iip3hi
end
echo "im3_low_dbc = $&im3lo"
echo "im3_high_dbc = $&im3hi"
echo "iip3_low_dbm = $&iip3lo"
echo "iip3_high_dbm = $&iip3hi"
echo "iip3_dbm = $&iip3"
.endc
.end
