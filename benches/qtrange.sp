* qtrange: quadrature trim span
* States p = 0 and p = 32 at 26 GHz with QT at 1, 8 and 14 and GT at 16. Codes 0 and 15 fail a
* trimmed sample, so the span that counts is from mid-scale to codes 1 and 14.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xi1 vcc vdd12 sp sn oi1p oi1n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} qt=1
xq1 vcc vdd12 sp sn oq1p oq1n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} qt=1
xi8 vcc vdd12 sp sn oi8p oi8n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} qt=8
xq8 vcc vdd12 sp sn oq8p oq8n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} qt=8
xi14 vcc vdd12 sp sn oi14p oi14n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} qt=14
xq14 vcc vdd12 sp sn oq14p oq14n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} qt=14
.control
set num_threads=1

* solve at 26 GHz
* Skip the plain Newton attempt (noopiter), which fails before gmin stepping at every corner.
option keepopinfo noopiter
ac lin 1 26e9 26e9
set acplot = $curplot

* codes found on the pins
* Read them from the operating point that ac keeps, to avoid solving it a second time.
setplot previous
foreach x i1 q1 i8 q8 i14 q14
  foreach c si sq ci cq qt gt
    let code = v(x{$x}.{$c}_code)
    echo "code_{$x}_{$c} = $&code"
  end
end
setplot $acplot

* quadrature error and imbalance at each code
foreach k 1 8 14
  let vi = v(oi{$k}p) - v(oi{$k}n)
  let vq = v(oq{$k}p) - v(oq{$k}n)
  let quad{$k} = 180/pi*ph(vq/vi) - 90
  let imb{$k} = db(vi) - db(vq)
  let a = quad{$k}
  let b = imb{$k}
  echo "quadrature_qt{$k}_deg = $&a"
  echo "imbalance_qt{$k}_db = $&b"
end

* spans from mid-scale
let low = quad1 - quad8
let high = quad14 - quad8
echo "qt_span_code1_deg = $&low"
echo "qt_span_code14_deg = $&high"
.endc
.end
