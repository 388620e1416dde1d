* settle: output gain and phase after a state change
.include fixture.sp
.include codebits.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
.param tsw=0.3n tedge=20p f0=26e9
.func bit(n, k) {floor(n/2^k) - 2*floor(n/2^(k+1))}
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
ven en 0 {vdd12}
iiref 0 iref {iref}

* code pins stepping from state A to state B at tsw
* A source's DC value is state B and its transient starts at state A, so op and AC see B, the
* state the transient must settle to.
.subckt codestep si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ sia=0 sqa=0 cia=0 cqa=0 sib=0 sqb=0 cib=0 cqb=0
vsi si 0 dc {vdd12*sib} pwl(0 {vdd12*sia} {tsw} {vdd12*sia} {tsw+tedge} {vdd12*sib})
vsq sq 0 dc {vdd12*sqb} pwl(0 {vdd12*sqa} {tsw} {vdd12*sqa} {tsw+tedge} {vdd12*sqb})
vci5 ci5 0 dc {vdd12*bit(cib,5)} pwl(0 {vdd12*bit(cia,5)} {tsw} {vdd12*bit(cia,5)} {tsw+tedge} {vdd12*bit(cib,5)})
vci4 ci4 0 dc {vdd12*bit(cib,4)} pwl(0 {vdd12*bit(cia,4)} {tsw} {vdd12*bit(cia,4)} {tsw+tedge} {vdd12*bit(cib,4)})
vci3 ci3 0 dc {vdd12*bit(cib,3)} pwl(0 {vdd12*bit(cia,3)} {tsw} {vdd12*bit(cia,3)} {tsw+tedge} {vdd12*bit(cib,3)})
vci2 ci2 0 dc {vdd12*bit(cib,2)} pwl(0 {vdd12*bit(cia,2)} {tsw} {vdd12*bit(cia,2)} {tsw+tedge} {vdd12*bit(cib,2)})
vci1 ci1 0 dc {vdd12*bit(cib,1)} pwl(0 {vdd12*bit(cia,1)} {tsw} {vdd12*bit(cia,1)} {tsw+tedge} {vdd12*bit(cib,1)})
vci0 ci0 0 dc {vdd12*bit(cib,0)} pwl(0 {vdd12*bit(cia,0)} {tsw} {vdd12*bit(cia,0)} {tsw+tedge} {vdd12*bit(cib,0)})
vcq5 cq5 0 dc {vdd12*bit(cqb,5)} pwl(0 {vdd12*bit(cqa,5)} {tsw} {vdd12*bit(cqa,5)} {tsw+tedge} {vdd12*bit(cqb,5)})
vcq4 cq4 0 dc {vdd12*bit(cqb,4)} pwl(0 {vdd12*bit(cqa,4)} {tsw} {vdd12*bit(cqa,4)} {tsw+tedge} {vdd12*bit(cqb,4)})
vcq3 cq3 0 dc {vdd12*bit(cqb,3)} pwl(0 {vdd12*bit(cqa,3)} {tsw} {vdd12*bit(cqa,3)} {tsw+tedge} {vdd12*bit(cqb,3)})
vcq2 cq2 0 dc {vdd12*bit(cqb,2)} pwl(0 {vdd12*bit(cqa,2)} {tsw} {vdd12*bit(cqa,2)} {tsw+tedge} {vdd12*bit(cqb,2)})
vcq1 cq1 0 dc {vdd12*bit(cqb,1)} pwl(0 {vdd12*bit(cqa,1)} {tsw} {vdd12*bit(cqa,1)} {tsw+tedge} {vdd12*bit(cqb,1)})
vcq0 cq0 0 dc {vdd12*bit(cqb,0)} pwl(0 {vdd12*bit(cqa,0)} {tsw} {vdd12*bit(cqa,0)} {tsw+tedge} {vdd12*bit(cqb,0)})
.ends codestep

* the macro, stepping from p = 0 to p = 32
* Both DACs swing end to end and the I sign flips, as large a change of state as the table holds.
* The source is small, -20 dBm available, so its AC gain in state B is the reference.
vsp sp 0 dc 0 ac 0.5 sin(0 0.0447 {f0})
vsn sn 0 dc 0 ac 0.5 180 sin(0 -0.0447 {f0})
xsrc sp sn rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codestep
+ sia={st0_0_si} sqa={st0_0_sq} cia={st0_0_ci} cqa={st0_0_cq}
+ sib={st32_0_si} sqb={st32_0_sq} cib={st32_0_ci} cqb={st32_0_cq}
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpcq cq_code cq5 cq4 cq3 cq2 cq1 cq0 codeprobe
xpsi si_code 0 0 0 0 0 si codeprobe
xpsq sq_code 0 0 0 0 0 sq codeprobe

.control
set num_threads=1

* state B and its AC gain
op
foreach c si sq ci cq
  let code = v({$c}_code)
  echo "code_b_{$c} = $&code"
end
ac lin 1 26e9 26e9
let hb = 2*(v(outp) - v(outn))
let gbv = db(hb)
let pbv = 180/pi*ph(hb)
let hbre = real(hb)
let hbim = imag(hb)
set gb = "$&gbv"
set hbre = "$&hbre"
set hbim = "$&hbim"
echo "gain_b_ac_db = $&gbv"
echo "phase_b_ac_deg = $&pbv"

* transient, 32 points a carrier period
save outp outn sp sn si_code sq_code ci_code cq_code
tran 1.201923077p 2.6n 0 1.201923077p
foreach c si sq ci cq
  let code = v({$c}_code)
  let code0 = code[0]
  echo "code_a_{$c} = $&code0"
end
linearize v(outp) v(outn) v(sp) v(sn)
let w = 2*pi*26e9
let cw = cos(w*time)
let sw = sin(w*time)
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
let xo = vo*cw
let yo = vo*sw
let xi = vi*cw
let yi = vi*sw

* each period's gain and phase against state B's AC
let np = floor(length(time)/32)
let tper = 32*1.201923077e-12
let gerr = vector(np)
let perr = vector(np)
let tend = vector(np)
let k = 0
while k < np
  let i1 = 32*k
  let i2 = 32*k + 31
  let ho = mean(xo[i1,i2]) - j(mean(yo[i1,i2]))
  let hi = mean(xi[i1,i2]) - j(mean(yi[i1,i2]))
  let h = 2*ho/hi
  let gerr[k] = db(h) - $gb
  let perr[k] = 180/pi*ph(h/($hbre + j($hbim)))
  let tend[k] = (k + 1)*tper
  let k = k + 1
end

* take the phase against the run's last five periods instead
* At 32 points a period the integration alone turns the phase by about half a degree, and the
* phase has no slow tail, so its own end is the better reference.
let pref = mean(perr[np-5,np-1])
let perr = perr - pref
echo "phase_end_vs_ac_deg = $&pref"
print tend gerr perr > settle_trace.txt

* last period outside 1 deg, and outside 0.1 dB, after the change
* A settling time equal to the run's end means the error never came inside its bound.
let tph = 0.3e-9
let tgn = 0.3e-9
let k = 0
while k < np
  if tend[k] - tper > 0.3e-9
    if abs(perr[k]) > 1
      let tph = tend[k]
    end
    if abs(gerr[k]) > 0.1
      let tgn = tend[k]
    end
  end
  let k = k + 1
end
let tphs = 1e12*(tph - 0.3e-9)
let tgns = 1e12*(tgn - 0.3e-9)
let tset = tphs
if tgns > tphs
  let tset = tgns
end
let gend = gerr[np-1]
let gdone = 1
if abs(gend) > 0.1
  let gdone = 0
end
let k1 = floor(1.3e-9/tper) - 1
let g1 = gerr[k1]
let gpk = vecmax(gerr[k1,np-1])
echo "phase_settle_ps = $&tphs"
echo "gain_settle_ps = $&tgns"
echo "settle_time_ps = $&tset"
echo "gain_settled_in_run = $&gdone"
echo "gain_err_1ns_db = $&g1"
echo "gain_tail_peak_db = $&gpk"
echo "gain_err_end_db = $&gend"

* time constant of the slow tail, as one exponential from 1 ns after the change to the end
* The tail is the HBTs' self-heating finding its new balance after the currents move.
let gratio = g1/gend
if gratio > 1.01
  let tau = 1e9*(tend[np-1] - tend[k1])/ln(gratio)
  echo "gain_tail_tau_ns = $&tau"
end
.endc
.end
