* wake: power-down and wake of the whole macro without RF
.include fixture.sp
.include codebits.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc

* timing
* A 1.5 us window leaves the standby current moving 2.7 % over its last tenth at tt, 3.1 % at
* ss_cold, 3.8 % at ss_hot and 1.7 % at ff_cold; 1.2 us left 4.9 % at ss_hot (wake bench,
* schematic slice). The standby_settled row holds the window to 5 %.
.param tfall=2n tedge=1n tpd=1.5u tawake=150n
.csparam tfall={tfall}
.csparam tedge={tedge}
.csparam tpd={tpd}
.csparam tawake={tawake}

* supplies and reference
* The code pins have sources of their own and IREF is fed from VSS, so neither the encoder nor
* IREF is counted in the supply current.
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
iiref 0 iref {iref}

* EN high, low for tpd, high again
* The macro is placed as vm_dut places it, but EN comes from its own source: vm_dut's een is a
* fixed gain on VDD12, which can step EN but not give it an edge.
ven en 0 dc {vdd12} pwl(0 {vdd12} {tfall} {vdd12} {tfall+tedge} 0 {tfall+tpd} 0 {tfall+tpd+tedge} {vdd12})

* the macro at p = 0, trim at mid-scale, inputs on the source's 50 ohm
xsrc 0 0 rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits
+ si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16

.control
set num_threads=1
option method=gear

* save the figures' vectors, then every device terminal and collector current
* ratings.py reads the list from this run's own netlist, so it follows the extracted slice's
* renumbered devices.
save en iref vcc#branch vdd12#branch
save l.xtop.xlip.l1#branch l.xtop.xlin.l1#branch l.xtop.xldip.l1#branch l.xtop.xldin.l1#branch
save l.xtop.xlqp.l1#branch l.xtop.xlqn.l1#branch l.xtop.xldqp.l1#branch l.xtop.xldqn.l1#branch
save `python3 $ROOT/benches/ratings.py --save xtop`

* run from the on-state operating point through power-down and wake
* Steps of at most 5 ns, about 300 in the window. With 1 ns the DAC current's wake moved by
* 0.1 ns (wake bench at tt).
let tend = tfall + tpd + tedge + tawake
tran 0.1n $&tend 0 5n
write ratings_wake.raw

* supply and DAC currents
* Each DAC's current is read in the coils of both its sides (TAIL and TAILD), so it is the full
* scale at any code.
let isup = -(i(vcc) + i(vdd12))
let idac_i = i(l.xtop.xlip.l1) + i(l.xtop.xlin.l1) + i(l.xtop.xldip.l1) + i(l.xtop.xldin.l1)
let idac_q = i(l.xtop.xlqp.l1) + i(l.xtop.xlqn.l1) + i(l.xtop.xldqp.l1) + i(l.xtop.xldqn.l1)
let ion = isup[0]
let ion_ma = 1e3*ion
let fsi_ma = 1e3*idac_i[0]
let fsq_ma = 1e3*idac_q[0]
echo "wake_supply_on_ma = $&ion_ma"
echo "wake_fs_i_on_ma = $&fsi_ma"
echo "wake_fs_q_on_ma = $&fsq_ma"

* standby at the end of the window, and its change over the window's last tenth
let n = length(time)
let index = vector(n)
let tdown = tfall + tedge/2
let tpdend = tfall + tpd
let kend = vecmax(index*(time le tpdend + 1e-13))
let klate = vecmax(index*(time le tfall + 0.9*tpd))
let istandby = isup[kend]
let standby_ua = 1e6*istandby
let drift_pct = 100*abs(isup[klate] - istandby)/istandby
echo "standby_current_ua = $&standby_ua"
echo "standby_drift_pct = $&drift_pct"

* sleep: from EN's midpoint until the supply current stays under 1 % of its on value
* The last point above the threshold and the next are interpolated. A supply still above it at
* the window's end prints the whole window.
let ithr = 0.01*ion
let k = vecmax(index*(isup gt ithr)*(time gt tdown)*(time lt tpdend))
let tasleep = time[k] + (time[k+1] - time[k])*(isup[k] - ithr)/(isup[k] - isup[k+1])
if istandby gt ithr
  let tasleep = tpdend
end
let sleep_ns = 1e9*(tasleep - tdown)

* print nothing where no point after EN's fall was above the threshold: EN never fell
if k gt 0
  echo "sleep_time_ns = $&sleep_ns"
end

* wake: from EN's midpoint until both full scales stay within 1 % of their on-state values
* The on state is the one the macro must return to, so the run need not settle to define it. A
* full scale still outside 1 % at the run's end prints the whole time after EN rises.
let tup = tpdend + tedge/2
let wake_ns = 0
let never = 0
foreach dac i q
  let err = abs(idac_{$dac}/idac_{$dac}[0] - 1)
  let k = vecmax(index*(err gt 0.01)*(time gt tup))
  if k eq 0
    let never = 1
  end
  let twoke = tend
  if k lt n - 1
    let twoke = time[k] + (time[k+1] - time[k])*(err[k] - 0.01)/(err[k] - err[k+1])
  end
  let back_pct = 100*err[n-1]
  echo "wake_fs_{$dac}_end_pct = $&back_pct"
  if 1e9*(twoke - tup) gt wake_ns
    let wake_ns = 1e9*(twoke - tup)
  end
end
* print nothing where a DAC never left its band after EN rose: EN never fell
if never eq 0
  echo "wake_time_ns = $&wake_ns"
end

* IREF against its on-state voltage, over both transitions and the window
let iref_mv = 1e3*vecmax(abs(v(iref) - v(iref)[0]))
echo "wake_iref_move_mv = $&iref_mv"
.endc
.end
