* rules -- the design review's operating-point findings and the voltage rules, at every corner.
*  R3: TAIL and TAILD at codes 0, 32 and 63 (an idle output must not float), and the highest node
*      that an lv MOS terminal touches (the 1.32 V rule; every lv nMOS bulk is VSS).
*  R6: TAIL at the operating codes 32 and 63 within 0.75-0.95 V.
*  R5: the all-pass network's I/Q phase and amplitude at its outputs, 26 GHz, with both slices at
*      codes 0, 32 and 63: the replica dummy pair keeps the network's load, so they must not move.
*  Architecture, decision (e): no npn13G2 above Vce 1.6 V (each kind of npn, P side; the N side is
*      its mirror at the operating point).
* The DAC code is the variable here, not a state: both slices at code c, signs positive, trim at
* mid-scale; the codes found on the pins are printed (R10).
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp0 outn0 vm_dut si=0 sq=0 ci=0 cq=0
x32 vcc vdd12 sp sn outp32 outn32 vm_dut si=0 sq=0 ci=32 cq=32
x63 vcc vdd12 sp sn outp63 outn63 vm_dut si=0 sq=0 ci=63 cq=63
.control
set num_threads=1
op
let vce = unitvec(15)
let lv = unitvec(17)
let vcemax = 0
let lvmax = 0
foreach c 0 32 63
  let vce[0] = v(x{$c}.xtop.xsi.cp) - v(x{$c}.xtop.ei_p)
  let vce[1] = v(x{$c}.xtop.out_p) - v(x{$c}.xtop.xsi.cp)
  let vce[2] = v(x{$c}.xtop.out_n) - v(x{$c}.xtop.xsi.cp)
  let vce[3] = v(x{$c}.xtop.xsi.dcp) - v(x{$c}.xtop.edi_p)
  let vce[4] = v(vcc) - v(x{$c}.xtop.xsi.dcp)
  let vce[5] = v(vcc) - v(outp{$c})
  let vce[6] = v(x{$c}.xtop.xbias.vbc2)
  let vce[7] = v(x{$c}.xtop.vb_in) - v(x{$c}.xtop.xbias.vbc2)
  let vce[8] = v(x{$c}.xtop.vcas) - v(x{$c}.xtop.xbias.qd2)
  let vce[9] = v(x{$c}.xtop.xbias.qd2) - v(x{$c}.xtop.xbias.qd3)
  let vce[10] = v(x{$c}.xtop.sgn_ip) - v(x{$c}.xtop.xbias.xsdi.up)
  let vce[11] = v(x{$c}.xtop.sgn_in) - v(x{$c}.xtop.xbias.xsdi.un)
  let vce[12] = v(x{$c}.xtop.xbias.xsdi.up) - v(x{$c}.xtop.xbias.xsdi.lp)
  let vce[13] = v(x{$c}.xtop.xbias.xsdi.un) - v(x{$c}.xtop.xbias.xsdi.ln)
  let vce[14] = v(x{$c}.xtop.xsi.cn) - v(x{$c}.xtop.ei_n)
  let lv[0] = v(x{$c}.xtop.tail_i)
  let lv[1] = v(x{$c}.xtop.taild_i)
  let lv[2] = v(x{$c}.xtop.tail_q)
  let lv[3] = v(x{$c}.xtop.taild_q)
  let lv[4] = v(x{$c}.xtop.vbc)
  let lv[5] = v(x{$c}.xtop.xsi.xa)
  let lv[6] = v(x{$c}.xtop.xsi.xb)
  let lv[7] = v(x{$c}.xtop.vbn_i)
  let lv[8] = v(x{$c}.xtop.vbn_q)
  let lv[9] = v(x{$c}.xtop.xbias.xsdi.lp)
  let lv[10] = v(x{$c}.xtop.xbias.xsdi.ln)
  let lv[11] = v(x{$c}.xtop.xbias.xsdq.lp)
  let lv[12] = v(x{$c}.xtop.xbias.xsdq.ln)
  let lv[13] = v(x{$c}.xtop.xbias.qd3)
  let lv[14] = v(x{$c}.xtop.xbias.vbb)
  let lv[15] = v(x{$c}.xtop.xbias.xsdi.st)
  let lv[16] = v(vdd12)
  let cci = v(x{$c}.ci_code)
  let ccq = v(x{$c}.cq_code)
  echo "code_c{$c}_ci = $&cci"
  echo "code_c{$c}_cq = $&ccq"
  let m = vecmax(vce)
  let l = vecmax(lv)
  let ti = v(x{$c}.xtop.tail_i)
  let td = v(x{$c}.xtop.taild_i)
  echo "vce_max_c{$c}_v = $&m"
  echo "lv_max_c{$c}_v = $&l"
  echo "tail_c{$c}_v = $&ti"
  echo "taild_c{$c}_v = $&td"
  if m > vcemax
    let vcemax = m
  end
  if l > lvmax
    let lvmax = l
  end
end
let t32 = v(x32.xtop.tail_i)
let t63 = v(x63.xtop.tail_i)
let tmin = t32
let tmax = t63
if t63 < t32
  let tmin = t63
  let tmax = t32
end
echo "tail_op_min_v = $&tmin"
echo "tail_op_max_v = $&tmax"
echo "lv_max_v = $&lvmax"
echo "vce_max_v = $&vcemax"
ac lin 1 26e9 26e9
let phmin = 1000
let phmax = -1000
let ammin = 1000
let ammax = -1000
foreach c 0 32 63
  let r = (v(x{$c}.xtop.q_p) - v(x{$c}.xtop.q_n))/(v(x{$c}.xtop.i_p) - v(x{$c}.xtop.i_n))
  let dph = 180/pi*ph(r)
  let dam = db(r)
  echo "net_phase_c{$c}_deg = $&dph"
  echo "net_amp_c{$c}_db = $&dam"
  if dph < phmin
    let phmin = dph
  end
  if dph > phmax
    let phmax = dph
  end
  if dam < ammin
    let ammin = dam
  end
  if dam > ammax
    let ammax = dam
  end
end
let phs = phmax - phmin
let ams = ammax - ammin
echo "net_phase_spread_deg = $&phs"
echo "net_amp_spread_db = $&ams"
.endc
.end
