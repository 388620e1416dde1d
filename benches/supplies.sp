* supplies: power-down, one supply at a time and a VDD12 ramp
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
vcc vcc 0 dc {vdd}
vdd12 vdd12 0 dc {vdd12} pwl(0 {vdd12} 1 {vdd12})
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

* codes of p = 0, trim at mid-scale; EN follows VDD12 (een in vm_dut)
x0 vcc vdd12 sp sn outp outn vm_dut si=0 sq=0 ci=63 cq=0

.control
set num_threads=1
setplot const
let v12_nom = 0
let vcc_nom = 0
op
let const.v12_nom = v(vdd12)
let const.vcc_nom = v(vcc)

* power-down, then VDD12 at 0 V, then VCC at 0 V, each from the last solution. benches/ratings.py
* judges every device of the macro in each file written here. The code pins stay at their levels.
* Nodes between devices that are off are held by leakage alone; a gmin of 0.1 nS stands in for
* it, so the solver reaches them. With VCC at 0 V most of the macro is such a node, and 10 Gohm
* from every node to VSS is added there.
echo "supplies: power-down, VDD12 at 0 V, VCC at 0 V"
option gmin=1e-10
alter @e.x0.een[gain] = 0
op
write ratings_pd.raw
let ipd = -1e3*i(vcc)
echo "vcc_current_pd_ma = $&ipd"
alter @e.x0.een[gain] = 1
alter @vdd12[dc] = 0
op
write ratings_vdd12_off.raw
let v12 = const.v12_nom
alter @vdd12[dc] = $&v12
alter @vcc[dc] = 0
option rshunt=1e10
op
write ratings_vcc_off.raw
option gmin=1e-12 rshunt=1e30

* VDD12 from its level down to 0 V, up to 1.32 V, held, and down again, EN tied to it, at each end
* of VCC's range; each run starts from the operating point. 2.6 V/us is a twentieth of the rate at
* which VBN can slew. Steps of at most 2 ns: with 20 ns the solver stalls where the reference
* starts.
option method=gear
foreach vr 33 27
  echo "supplies: VDD12 ramp at VCC {$vr}/10 V"
  let vnow = {$vr}/10
  alter @vcc[dc] = $&vnow
  let v12 = const.v12_nom
  alter @vdd12[pwl] = [ 0 $&v12 0.3u 0 0.4u 0 0.9u 1.32 1.1u 1.32 1.6u 0 ]
  tran 2n 1.6u 0 2n
  write ratings_ramp_{$vr}.raw
  let vbnmax = 0
  let vbnx = -10
  foreach n vbn_i vbn_q
    meas tran von find v(x0.xtop.{$n}) at=1.09u
    meas tran vpk max v(x0.xtop.{$n}) from=0.3u
    if vpk - von > vbnx
      let vbnx = vpk - von
    end
    if vpk > vbnmax
      let vbnmax = vpk
    end
  end
  echo "ramp_{$vr}_vbn_peak_v = $&vbnmax"
  echo "ramp_{$vr}_vbn_excess_v = $&vbnx"
end
.endc
.end
