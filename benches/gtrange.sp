* gtrange: I/Q full-scale trim span and steps
* States p = 0 (I alone) and 32 (Q alone) at 26 GHz, QT at mid-scale, GT stepped by alterparam and
* reset. The span that counts is of I/Q gain, not of current: through the degenerated pairs a dB of
* current moves the gain by less.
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
let prevcode = -10
let stepmax = 0
let stepmin = 100
let imb0 = 0
let imb16 = 0
let imb31 = 0
let quad0 = 0
let quad31 = 0

* step GT at both ends and across every carry
* With every unit one device the steps differ only where bits carry and by the pairs' slow
* curvature, which is largest at the ends. In the CI run of commit d5d0385, which stepped all 32
* codes, the largest step at every corner was 0 to 1 and the least 15 to 16, both among these.
* Each reset costs a full operating point of two macros, about 25 s at ss_hot.
foreach g 0 1 2 3 4 7 8 15 16 30 31
  alterparam gtsw = $g
  reset
  * keep ac's operating point and skip the plain Newton attempt, again after every reset
  * The plain attempt fails before gmin stepping at every corner, and reset clears both options.
  option keepopinfo noopiter
  ac lin 1 26e9 26e9
  set acplot = $curplot

  * read the pins back at the ends and the middle
  * Read them from the operating point that ac keeps, to avoid solving it a second time.
  let check = ($g eq 0) + ($g eq 16) + ($g eq 31)
  if check > 0
    setplot previous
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
    setplot $acplot
  end

  * take the I/Q imbalance and quadrature
  let vi = v(oip) - v(oin)
  let vq = v(oqp) - v(oqn)
  let imb = db(vi) - db(vq)
  let quad = 180/pi*ph(vq/vi)
  echo "imbalance_gt{$g}_db = $&imb"
  echo "quadrature_gt{$g}_deg = $&quad"
  let gap = $g - const.prevcode
  if gap = 1
    let step = imb - const.prev
    if step > const.stepmax
      let const.stepmax = step
    end
    if step < const.stepmin
      let const.stepmin = step
    end
  end
  let const.prev = imb
  let const.prevcode = $g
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

* print the codes of the states, from the last operating point
setplot previous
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
