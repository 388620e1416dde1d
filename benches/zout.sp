* zout: output resistance and two-port stability of the macro
.include fixture.sp
.include codebits.sp
.include bare.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}


* output impedance, input on the 100 ohm source
* A unit differential current into RFOUT gives Zout as V(RFOUT_P) - V(RFOUT_N). The second copy
* takes it in common mode.
xsrcd 0 0 rfd_p rfd_n rfsrc
xzd vcc vdd12 rfd_p rfd_n zd_p zd_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
izd zd_n zd_p dc 0 ac 1
xsrcc 0 0 rfc_p rfc_n rfsrc
xzc vcc vdd12 rfc_p rfc_n zc_p zc_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
izcp 0 zc_p dc 0 ac 0.5
izcn 0 zc_n dc 0 ac 0.5

* Z parameters of the bare macro, differential ports
* A unit current goes into port 1 of one copy and into port 2 of the other, with no terminations.
xz1 vcc vdd12 z1i_p z1i_n z1o_p z1o_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
iz1 z1i_n z1i_p dc 0 ac 1
xz2 vcc vdd12 z2i_p z2i_n z2o_p z2o_n vm_bare si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
iz2 z2o_n z2o_p dc 0 ac 1

* the same method on a known answer
* Balanced divider: 25 ohm in each line, 100 ohm across port 2. Z11 = 150, Z22 = Z12 = Z21 = 100
* ohm, so with 100 ohm references S11 = 0, S22 = -0.25, S21 = 0.5, K = 2 and mu = 2.
rk1a k1i_p k1o_p 25
rk1b k1i_n k1o_n 25
rk1s k1o_p k1o_n 100
rk1g k1i_n 0 1g
ik1 k1i_n k1i_p dc 0 ac 1
rk2a k2i_p k2o_p 25
rk2b k2i_n k2o_n 25
rk2s k2o_p k2o_n 100
rk2g k2i_n 0 1g
ik2 k2o_n k2o_p dc 0 ac 1

.control
set num_threads=1

* output impedance, 1 to 200 GHz
* Skip the plain Newton attempt (noopiter), which fails before gmin stepping at every corner.
option keepopinfo noopiter
ac dec 40 1e9 200e9
set acplot = $curplot

* print the codes found on the pins
* Read them from the operating point that ac keeps, to avoid solving it a second time.
setplot previous
foreach c si sq ci cq
  let code = v(xzd.{$c}_code)
  echo "code_{$c} = $&code"
end
setplot $acplot

* least real parts
let zd = v(zd_p) - v(zd_n)
let zc = (v(zc_p) + v(zc_n))/2
let zdre = real(zd)
let zcre = real(zc)
let zdmin = vecmin(zdre)
let zcmin = vecmin(zcre)
let zdim = imag(zd)
let fr = real(frequency)
let fmin = 0
let k = 0
while k < length(zdre)
  if zdre[k] = zdmin
    let fmin = fr[k]/1e9
  end
  let k = k + 1
end
meas ac zout_re_26_ohm find zdre at=26e9
meas ac zout_im_26_ohm find zdim at=26e9
echo "zout_re_min_ohm = $&zdmin"
echo "zout_re_min_at_ghz = $&fmin"
echo "zout_cm_re_min_ohm = $&zcmin"

* two-port figures, 1 to 100 GHz
ac dec 40 1e9 100e9
let z0 = 100
let z11_macro = v(z1i_p) - v(z1i_n)
let z21_macro = v(z1o_p) - v(z1o_n)
let z12_macro = v(z2i_p) - v(z2i_n)
let z22_macro = v(z2o_p) - v(z2o_n)
let z11_divider = v(k1i_p) - v(k1i_n)
let z21_divider = v(k1o_p) - v(k1o_n)
let z12_divider = v(k2i_p) - v(k2i_n)
let z22_divider = v(k2o_p) - v(k2o_n)
foreach n macro divider
  let z11 = z11_{$n}
  let z21 = z21_{$n}
  let z12 = z12_{$n}
  let z22 = z22_{$n}
  let den = (z11 + z0)*(z22 + z0) - z12*z21
  let s11 = ((z11 - z0)*(z22 + z0) - z12*z21)/den
  let s22 = ((z11 + z0)*(z22 - z0) - z12*z21)/den
  let s12 = 2*z0*z12/den
  let s21 = 2*z0*z21/den
  let dlt = s11*s22 - s12*s21
  let kf = (1 - mag(s11)^2 - mag(s22)^2 + mag(dlt)^2)/(2*mag(s12*s21))
  let kz = (2*real(z11)*real(z22) - real(z12*z21))/mag(z12*z21)
  let s11c = real(s11) - j(imag(s11))
  let mu = (1 - mag(s11)^2)/(mag(s22 - s11c*dlt) + mag(s12*s21))
  let kmin = vecmin(kf)
  let kzmin = vecmin(kz)
  let dmax = vecmax(mag(dlt))
  let mumin = vecmin(mu)
  let s11max = vecmax(mag(s11))
  let s22re = vecmin(real(s22))
  let s21max = vecmax(mag(s21))
  let s12max = vecmax(mag(s12))
  echo "{$n}_k_min = $&kmin"
  echo "{$n}_k_from_z_min = $&kzmin"
  echo "{$n}_delta_max = $&dmax"
  echo "{$n}_mu_min = $&mumin"
  echo "{$n}_s11_max = $&s11max"
  echo "{$n}_s22_re_min = $&s22re"
  echo "{$n}_s21_max = $&s21max"
  echo "{$n}_s12_max = $&s12max"
end
.endc
.end
