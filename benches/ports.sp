* ports: input and output return loss, 24 to 28 GHz
.include fixture.sp
.include codebits.sp
.include bare.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}


* input impedance, output on the next stage's pair
xzi vcc vdd12 zi_p zi_n zio_p zio_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
xload zio_p zio_n nextstage
izi zi_n zi_p dc 0 ac 1

* output impedance, input on the 100 ohm source
xsrc 0 0 zoi_p zoi_n rfsrc
xzo vcc vdd12 zoi_p zoi_n zo_p zo_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
izo zo_n zo_p dc 0 ac 1

.control
set num_threads=1

* reflections against 100 ohm differential
* Skip the plain Newton attempt (noopiter), which fails before gmin stepping at every corner.
option keepopinfo noopiter
ac lin 9 24e9 28e9
set acplot = $curplot

* print the codes found on the pins
* Read them from the operating point that ac keeps, to avoid solving it a second time.
setplot previous
foreach c si sq ci cq
  let code = v(xzi.{$c}_code)
  echo "code_{$c} = $&code"
end
setplot $acplot

* impedances and return losses
let zin = v(zi_p) - v(zi_n)
let zout = v(zo_p) - v(zo_n)
let s11 = db((zin - 100)/(zin + 100))
let s22 = db((zout - 100)/(zout + 100))
let zinre = real(zin)
let zinim = imag(zin)
let zoutre = real(zout)
let zoutim = imag(zout)
let s11max = vecmax(s11)
let s22max = vecmax(s22)
let rlin = -s11max
let rlout = -s22max
let s11c = s11[4]
let s22c = s22[4]
let zir = zinre[4]
let zii = zinim[4]
let zor = zoutre[4]
let zoi = zoutim[4]
echo "s11_max_db = $&s11max"
echo "s22_max_db = $&s22max"
echo "return_loss_in_db = $&rlin"
echo "return_loss_out_db = $&rlout"
echo "s11_26_db = $&s11c"
echo "s22_26_db = $&s22c"
echo "zin_re_26_ohm = $&zir"
echo "zin_im_26_ohm = $&zii"
echo "zout_re_26_ohm = $&zor"
echo "zout_im_26_ohm = $&zoi"
.endc
.end
