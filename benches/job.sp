* job: the whole circuit with its logic acting
* The encoder runs in Icarus through d_cosim (job_logic.sp) and drives SI, SQ, CI and CQ, while a
* 26 GHz tone of -33 dBm available (Vs = 20 mV) passes; states change every 4 ns, trim at
* mid-scale. Each state is measured over the last 0.5 ns of its window (13 whole periods).
.include fixture.sp
.include codebits.sp
.include ../circuits/vm_top.spice
.include job_logic.sp
.param vs_pk=0.02
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
ven en 0 {vdd12}
iiref 0 iref {iref}
vsp sp 0 sin(0 {vs_pk/2} 26e9)
vsn sn 0 sin(0 {-vs_pk/2} 26e9)
xsrc sp sn rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpcq cq_code cq5 cq4 cq3 cq2 cq1 cq0 codeprobe
xpsi si_code 0 0 0 0 0 si codeprobe
xpsq sq_code 0 0 0 0 0 sq codeprobe
.control
set num_threads=1
* keep only the vectors the windows read
save outp outn si_code sq_code ci_code cq_code
* Keep 1 ps steps. At tt, outside CI, with the circuits of commit 3d8f815, 2 ps moved the worst
* phase error by 0.03 deg and the attenuation by 0.0003 dB against 1 ps, but every window's phase
* by 0.34 to 0.38 deg. Nor was it shorter: 17 minutes against 14 there, and 22.1 against 19.5 on
* the circuits of commit d5d0385 with the two runs alone on an 8-core machine.
tran 1p 36.4n 0 1p
linearize v(outp) v(outn) v(si_code) v(sq_code) v(ci_code) v(cq_code)
let w = 2*pi*26e9
let vd = v(outp) - v(outn)
let c = vd*cos(w*time)
let s = vd*sin(w*time)
let dt = time[1] - time[0]
let n = floor(0.5e-9/dt + 0.5)
let errmax = 0
foreach k 0 1 2 3 4 5 6 7 8
  let t1 = 4.4e-9 + 4e-9*{$k}
  let i2 = floor(t1/dt + 0.5) - 1
  let i1 = i2 - n + 1
  let a = 2*mean(c[i1,i2])
  let b = 2*mean(s[i1,i2])
  let ph{$k} = 180/pi*ph(a - j(b))
  let g{$k} = 20*log10(sqrt(a*a + b*b)/(0.02/2))
  let phk = ph{$k}
  let gk = g{$k}
  echo "win{$k}_phase_deg = $&phk"
  echo "win{$k}_gain_db = $&gk"
  foreach c si sq ci cq
    let code = v({$c}_code)[i1]
    echo "win{$k}_code_{$c} = $&code"
  end
end
foreach k 1 2 3 4 5 6 7
  let e = ph{$k} - ph0 - 45*{$k}
  let e = e - 360*floor((e + 180)/360)
  echo "win{$k}_phase_err_deg = $&e"
  if abs(e) > errmax
    let errmax = abs(e)
  end
end
let atten = g0 - g8
echo "phase_err_max_deg = $&errmax"
echo "atten_db = $&atten"
.endc
.end
