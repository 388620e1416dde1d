* idd: supply current
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
* no RF: the bias does not move with a small signal
vsp sp 0 0
vsn sn 0 0
* candidates p = 0, 16, 32 at GT = 0 and 31, QT = 15, each on its own supplies
vc1 vc1 0 {vdd}
vl1 vl1 0 {vdd12}
x1 vc1 vl1 sp sn o1p o1n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} qt=15 gt=0
vc2 vc2 0 {vdd}
vl2 vl2 0 {vdd12}
x2 vc2 vl2 sp sn o2p o2n vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} qt=15 gt=31
vc3 vc3 0 {vdd}
vl3 vl3 0 {vdd12}
x3 vc3 vl3 sp sn o3p o3n vm_dut si={st16_0_si} sq={st16_0_sq} ci={st16_0_ci} cq={st16_0_cq} qt=15 gt=0
vc4 vc4 0 {vdd}
vl4 vl4 0 {vdd12}
x4 vc4 vl4 sp sn o4p o4n vm_dut si={st16_0_si} sq={st16_0_sq} ci={st16_0_ci} cq={st16_0_cq} qt=15 gt=31
vc5 vc5 0 {vdd}
vl5 vl5 0 {vdd12}
x5 vc5 vl5 sp sn o5p o5n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} qt=15 gt=0
vc6 vc6 0 {vdd}
vl6 vl6 0 {vdd12}
x6 vc6 vl6 sp sn o6p o6n vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} qt=15 gt=31
.control
set num_threads=1

* take the current from a transient
* A failed operating point falls back to a transient one without a word, so no figure here comes
* from .op.
* save only what is read: the supplies' currents and the codes on the pins
foreach k 1 2 3 4 5 6
  save vc{$k}#branch vl{$k}#branch
  save x{$k}.si_code x{$k}.sq_code x{$k}.ci_code x{$k}.cq_code x{$k}.qt_code x{$k}.gt_code
end
tran 2p 0.4n
let imax = 0
let i12max = 0
foreach k 1 2 3 4 5 6
  let ik = -1e3*(i(vc{$k}) + i(vl{$k}))
  meas tran i_cand{$k}_ma avg ik from=0.2n to=0.4n
  foreach c si sq ci cq qt gt
    let code = v(x{$k}.{$c}_code)
    let codee = code[length(code)-1]
    echo "code_cand{$k}_{$c} = $&codee"
  end
  let ivcc = -1e3*i(vc{$k})
  let ivdd12 = -1e3*i(vl{$k})
  meas tran i_vcc_cand{$k}_ma avg ivcc from=0.2n to=0.4n
  meas tran i_vdd12_cand{$k}_ma avg ivdd12 from=0.2n to=0.4n
  let cur = i_cand{$k}_ma
  if cur > imax
    let imax = cur
  end
  let cur12 = i_vdd12_cand{$k}_ma
  if cur12 > i12max
    let i12max = cur12
  end
end
echo "i_supply_ma = $&imax"
echo "i_vdd12_ma = $&i12max"
.endc
.end
