* gtrange: I/Q full-scale trim span
* States p = 0 (I alone) and 32 (Q alone) at 26 GHz, GT at 0, 16 and 31, QT at mid-scale. The span
* that counts is of I/Q gain, not of current: through the degenerated pairs a dB of current moves
* the gain by less.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xi0 vcc vdd12 sp sn oi0p oi0n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} gt=0
xq0 vcc vdd12 sp sn oq0p oq0n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} gt=0
xi16 vcc vdd12 sp sn oi16p oi16n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} gt=16
xq16 vcc vdd12 sp sn oq16p oq16n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} gt=16
xi31 vcc vdd12 sp sn oi31p oi31n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} gt=31
xq31 vcc vdd12 sp sn oq31p oq31n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} gt=31
.control
set num_threads=1
op
foreach x i0 q0 i16 q16 i31 q31
  foreach c si sq ci cq gt
    let code = v(x{$x}.{$c}_code)
    echo "code_{$x}_{$c} = $&code"
  end
end
ac lin 1 26e9 26e9
foreach g 0 16 31
  let vi = v(oi{$g}p) - v(oi{$g}n)
  let vq = v(oq{$g}p) - v(oq{$g}n)
  let imb{$g} = db(vi) - db(vq)
  let quad{$g} = 180/pi*ph(vq/vi)
  let a = imb{$g}
  let b = quad{$g}
  echo "imbalance_gt{$g}_db = $&a"
  echo "quadrature_gt{$g}_deg = $&b"
end
let up = imb31 - imb16
let down = imb0 - imb16
let step = (imb31 - imb0)/31
let pull = quad31 - quad0
echo "gt_span_up_db = $&up"
echo "gt_span_down_db = $&down"
echo "gt_step_mean_db = $&step"
echo "gt_phase_pull_deg = $&pull"
.endc
.end
