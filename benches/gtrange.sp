* gtrange: I/Q full-scale trim span and steps
* States p = 0 (I alone) and 32 (Q alone) at 26 GHz, QT at mid-scale, GT swept from 0 to 31 by
* alterparam and reset. The span that counts is of I/Q gain, not of current: through the
* degenerated pairs a dB of current moves the gain by less.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
.param gtsw=0
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xi vcc vdd12 sp sn oip oin vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} gt={gtsw}
xq vcc vdd12 sp sn oqp oqn vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq} gt={gtsw}
.control
set num_threads=1

* keep the running figures in the const plot, which every analysis sees
setplot const
let prev = 0
let stepmax = 0
let stepmin = 100
let imb0 = 0
let imb16 = 0
let imb31 = 0
let quad0 = 0
let quad31 = 0

* sweep GT
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam gtsw = $g
  reset
  op
  let cgi = v(xi.gt_code)
  let cgq = v(xq.gt_code)
  if cgi <> $g
    echo "gtrange: GT pins of the I state read $&cgi, not $g"
    quit 1
  end
  if cgq <> $g
    echo "gtrange: GT pins of the Q state read $&cgq, not $g"
    quit 1
  end
  ac lin 1 26e9 26e9
  let vi = v(oip) - v(oin)
  let vq = v(oqp) - v(oqn)
  let imb = db(vi) - db(vq)
  let quad = 180/pi*ph(vq/vi)
  echo "imbalance_gt{$g}_db = $&imb"
  echo "quadrature_gt{$g}_deg = $&quad"
  if $g > 0
    let step = imb - const.prev
    if step > const.stepmax
      let const.stepmax = step
    end
    if step < const.stepmin
      let const.stepmin = step
    end
  end
  let const.prev = imb
  if $g = 0
    let const.imb0 = imb
    let const.quad0 = quad
  end
  if $g = 16
    let const.imb16 = imb
  end
  if $g = 31
    let const.imb31 = imb
    let const.quad31 = quad
  end
end

* print the codes of the states
foreach x i q
  foreach c si sq ci cq
    let code = v(x{$x}.{$c}_code)
    echo "code_{$x}_{$c} = $&code"
  end
end

* spans, steps and the phase pull
let up = const.imb31 - const.imb16
let down = const.imb0 - const.imb16
let mean = (const.imb31 - const.imb0)/31
let ratio = const.stepmax/mean
let least = const.stepmin/mean
let pull = const.quad31 - const.quad0
echo "gt_span_up_db = $&up"
echo "gt_span_down_db = $&down"
echo "gt_step_mean_db = $&mean"
echo "gt_step_largest_db = $&const.stepmax"
echo "gt_step_least_db = $&const.stepmin"
echo "gt_step_max_ratio = $&ratio"
echo "gt_step_least_ratio = $&least"
echo "gt_phase_pull_deg = $&pull"
.endc
.end
