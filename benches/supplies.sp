* supplies: power-down, one supply at a time, a VCC fall and a VDD12 ramp
.include fixture.sp
.include codebits.sp
.include ../circuits/vm_top.spice
vcc vcc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vdd12 vdd12 0 dc {vdd12} pwl(0 {vdd12} 1 {vdd12})
iiref 0 iref {iref}

* EN is VDD12 times the control enc, 1 or 0, so it follows every VDD12 ramp and can fall in a
* transient
venc enc 0 dc 1 pwl(0 1 1 1)
ben en 0 v = v(vdd12)*v(enc)

* the macro at p = 0 (CI = 63), trim at mid-scale, inputs on the source's 50 ohm
xsrc 0 0 rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si=0 sq=0 ci=63 cq=0
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16

.control
set num_threads=1
setplot const
let v12_nom = 0
let vcc_nom = 0
op
let const.v12_nom = v(vdd12)
let const.vcc_nom = v(vcc)

* power-down, then VDD12 at 0 V, a VCC fall and VCC at 0 V, each a transient from the operating
* point, of which the file keeps the settled end. benches/ratings.py judges every device of the
* macro in each file written here. The code pins stay at their levels. An operating point in
* power-down failed at ff_cold, from the on state and from a power-down solution alike, where the
* followers, quads and pairs all go to zero current: so EN falls at 10 ns in each run, 2 us settle
* the power-down, and a reset before each run lets its operating point start afresh. Nodes between
* devices that are off are held by leakage alone; a gmin of 0.1 nS stands in for it.
echo "supplies: power-down"
option gmin=1e-10
alter @venc[pwl] = [ 0 1 10n 1 11n 0 1 0 ]
tran 20n 2u 1.9u 20n
write ratings_pd.raw
let ivcc = i(vcc)
let ipd = -1e3*ivcc[length(ivcc)-1]
echo "vcc_current_pd_ma = $&ipd"

* VDD12 falls to 0 V in 0.5 us and holds
echo "supplies: VDD12 at 0 V"
reset
option gmin=1e-10
alter @venc[pwl] = [ 0 1 10n 1 11n 0 1 0 ]
alter @vdd12[pwl] = [ 0 $&const.v12_nom 2u $&const.v12_nom 2.5u 0 4u 0 ]
tran 20n 4u 3.9u 20n
write ratings_vdd12_off.raw

* VCC from its level to 0 V and back at 0.1 V/us, the fastest the datasheet allows, with VDD12 up;
* the file starts after the power-down has settled. At 1 V/us the VB_IN feed's mirror stood 1.44 V
* at ss_hot, and 1.31 V at 0.33 V/us: in power-down pc and the tap hold their levels with under
* 1 uA.
echo "supplies: VCC fall from power-down"
reset
option gmin=1e-10
let vnow = const.vcc_nom
let t1 = 2e-6
let t2 = t1 + vnow*10e-6
let t3 = t2 + 1e-6
let t4 = t3 + vnow*10e-6
let t5 = t4 + 1e-6
alter @venc[pwl] = [ 0 1 10n 1 11n 0 1 0 ]
alter @vcc[pwl] = [ 0 $&vnow $&t1 $&vnow $&t2 0 $&t3 0 $&t4 $&vnow $&t5 $&vnow ]
tran 100n $&t5 $&t1 100n
write ratings_vcc_fall.raw

* VCC at 0 V with VDD12 and EN up: VCC falls as above, then EN rises
echo "supplies: VCC at 0 V"
reset
option gmin=1e-10
let vnow = const.vcc_nom
let t1 = 2e-6
let t2 = t1 + vnow*10e-6
let t3 = t2 + 0.5e-6
let t4 = t3 + 1e-9
let t5 = t3 + 2e-6
let t6 = t5 - 0.1e-6
alter @venc[pwl] = [ 0 1 10n 1 11n 0 $&t3 0 $&t4 1 ]
alter @vcc[pwl] = [ 0 $&vnow $&t1 $&vnow $&t2 0 ]
tran 100n $&t5 $&t6 100n
write ratings_vcc_off.raw
reset
option gmin=1e-12

* VDD12 from its level down to 0 V, up to 1.32 V, held, and down again, EN tied to it, at each end
* of VCC's range; each run starts from the operating point. 2.6 V/us is a twentieth of the rate at
* which VBN can slew. Steps of at most 2 ns: with 20 ns the solver stalls where the reference
* starts.
option method=gear
foreach vr 33 27
  echo "supplies: VDD12 ramp at VCC {$vr}/10 V"
  let vnow = {$vr}/10
  alter @vcc[dc] = $&vnow
  alter @vcc[pwl] = [ 0 $&vnow 1 $&vnow ]
  let v12 = const.v12_nom
  alter @vdd12[pwl] = [ 0 $&v12 0.3u 0 0.4u 0 0.9u 1.32 1.1u 1.32 1.6u 0 ]
  tran 2n 1.6u 0 2n
  write ratings_ramp_{$vr}.raw
  let vbnmax = 0
  let vbnx = -10
  foreach n vbn_i vbn_q
    meas tran von find v(xtop.{$n}) at=1.09u
    meas tran vpk max v(xtop.{$n}) from=0.3u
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
