* stab: kick into the followers
* The macro at the reference state on its load, kicked by a 1 mA, 10 ps current pulse into RFOUT_P
* and out of RFOUT_N at 0.1 ns. Figure: peak-to-peak ringing 1.0 to 1.5 ns after the kick over
* that of the first 0.5 ns.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 0
vsn sn 0 0
x0 vcc vdd12 sp sn outp outn vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
ikick outn outp pulse(0 1m 0.1n 2p 2p 10p 100n)
.control
set num_threads=1
op
foreach c si sq ci cq
  let code = v(x0.{$c}_code)
  echo "code_{$c} = $&code"
end
save outp outn
tran 0.5p 1.7n
let vd = v(outp) - v(outn)
meas tran pp_early pp vd from=0.1n to=0.6n
meas tran pp_late pp vd from=1.1n to=1.6n
let ring = pp_late/pp_early
echo "ring_ratio = $&ring"
.endc
.end
