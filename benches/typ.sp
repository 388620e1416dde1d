* typ: one state at 26 GHz
* make typ STATE=p AMP=a. Trim at mid-scale, codes from build/codes/typ.inc. The phase is the
* output's against the source; the reference state's own is this deck's figure at STATE=0 AMP=0.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/typ.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp outn vm_dut si={typ_si} sq={typ_sq} ci={typ_ci} cq={typ_cq}
vp p 0 {typ_p}
va a 0 {typ_a}
.control
set num_threads=1
op
let st_p = v(p)
let st_a = v(a)
foreach c si sq ci cq
  let code = v(x0.{$c}_code)
  echo "code_{$c} = $&code"
end
ac lin 9 24e9 28e9
let g = db(2*(v(outp) - v(outn)))
let ph = 180/pi*ph(v(outp) - v(outn))
let g26 = g[4]
let ph26 = ph[4]
let gmin = vecmin(g)
echo "gain_26_db = $&g26"
echo "phase_26_deg = $&ph26"
echo "gain_min_db = $&gmin"
.endc
.end
