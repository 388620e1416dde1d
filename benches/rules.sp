* rules: voltage rules, bias windows and the network's load at every corner
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

* both slices at one DAC code, trim at mid-scale
* Signs are positive except in x63n, which flips both drivers so that each side of every sign
* driver and quad is seen steered.
x0 vcc vdd12 sp sn outp0 outn0 vm_dut si=0 sq=0 ci=0 cq=0
x32 vcc vdd12 sp sn outp32 outn32 vm_dut si=0 sq=0 ci=32 cq=32
x63 vcc vdd12 sp sn outp63 outn63 vm_dut si=0 sq=0 ci=63 cq=63
x63n vcc vdd12 sp sn outp63n outn63n vm_dut si=1 sq=1 ci=63 cq=63

.control
set num_threads=1
foreach pass 0 1

  * second pass: 3.3 V, VDD12 1.32 V, 85 C and IREF 119.32 uA with this corner's devices
  if $pass = 1
    alterparam vdd = 3.3
    alterparam vdd12 = 1.32
    alterparam iref = 119.32e-6
    reset
    option temp=85
  end
  op
  let vce = unitvec(17)
  let lv = unitvec(44)
  let vbc = unitvec(26)
  let vcemax = 0
  let lvmax = 0
  let vbcmax = -10
  let pmosmax = 0
  foreach c 0 32 63 63n

    * Vce of each kind of npn, P side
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
    let vce[15] = v(x{$c}.xtop.xbias.vb_low)
    let vce[16] = v(x{$c}.xtop.xbias.pc) - v(x{$c}.xtop.xbias.ec)

    * nodes that an lv nMOS terminal touches (every lv nMOS bulk is VSS)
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
    let lv[17] = v(x{$c}.xtop.xbias.vblb)
    let lv[18] = v(x{$c}.xtop.xbias.xsdq.st)
    let lv[19] = v(x{$c}.iref)
    let lv[20] = v(x{$c}.xtop.xbias.ec)
    let lv[21] = v(x{$c}.xtop.xbias.ri)
    let lv[22] = v(x{$c}.xtop.xbias.rq)
    let lv[23] = v(x{$c}.xtop.xbias.trd)

    * PMOS terminal pairs: each device's well is its source
    let lv[24] = v(vcc) - v(x{$c}.xtop.xbias.pf)
    let lv[25] = v(x{$c}.xtop.xbias.pf) - v(x{$c}.xtop.xbias.pc)
    let lv[26] = v(vcc) - v(x{$c}.xtop.xbias.pi1)
    let lv[27] = v(vcc) - v(x{$c}.xtop.xbias.pq1)
    let lv[28] = v(vcc) - v(x{$c}.xtop.xbias.pt1)
    let lv[29] = v(x{$c}.xtop.xbias.pi1) - v(x{$c}.xtop.xbias.pi2)
    let lv[30] = v(x{$c}.xtop.xbias.pq1) - v(x{$c}.xtop.xbias.pq2)
    let lv[31] = v(x{$c}.xtop.xbias.pt1) - v(x{$c}.xtop.xbias.pt2)
    let lv[32] = v(x{$c}.xtop.xbias.pi1) - v(x{$c}.xtop.xbias.pc)
    let lv[33] = v(x{$c}.xtop.xbias.pq1) - v(x{$c}.xtop.xbias.pc)
    let lv[34] = v(x{$c}.xtop.xbias.pt1) - v(x{$c}.xtop.xbias.pc)
    let lv[35] = v(x{$c}.xtop.xbias.pi2) - v(x{$c}.xtop.vbn_i)
    let lv[36] = v(x{$c}.xtop.xbias.pq2) - v(x{$c}.xtop.vbn_q)
    let lv[37] = v(x{$c}.xtop.xbias.pt2) - v(x{$c}.xtop.xbias.trd)
    let lv[38] = v(x{$c}.xtop.xbias.pi2) - v(x{$c}.xtop.xbias.ec)
    let lv[39] = v(x{$c}.xtop.xbias.pq2) - v(x{$c}.xtop.xbias.ec)
    let lv[40] = v(x{$c}.xtop.xbias.pt2) - v(x{$c}.xtop.xbias.ec)
    let lv[41] = abs(v(x{$c}.xtop.xbias.ec) - v(x{$c}.xtop.vbn_i))
    let lv[42] = abs(v(x{$c}.xtop.xbias.ec) - v(x{$c}.xtop.xbias.trd))
    let lv[43] = abs(v(x{$c}.xtop.xbias.pc) - v(x{$c}.xtop.xbias.pi2))

    * base-collector bias of every npn meant to be forward-active
    * The quad devices whose base is the sign driver's off level are left out: they are cut off, and
    * their base sits at least 300 mV under the on devices' on the same two collectors. Diodes sit
    * at 0 V and are left out too. The input pairs' bases may sit up to 0.2 V over their collectors
    * when cold, by design.
    let sgi = v(x{$c}.xtop.sgn_ip)
    let sgin = v(x{$c}.xtop.sgn_in)
    if sgin > sgi
      let sgi = sgin
    end
    let sgq = v(x{$c}.xtop.sgn_qp)
    let sgqn = v(x{$c}.xtop.sgn_qn)
    if sgqn > sgq
      let sgq = sgqn
    end
    let vbc[0] = v(x{$c}.xtop.i_p) - v(x{$c}.xtop.xsi.cp)
    let vbc[1] = v(x{$c}.xtop.i_n) - v(x{$c}.xtop.xsi.cn)
    let vbc[2] = v(x{$c}.xtop.q_p) - v(x{$c}.xtop.xsq.cp)
    let vbc[3] = v(x{$c}.xtop.q_n) - v(x{$c}.xtop.xsq.cn)
    let vbc[4] = sgi - v(x{$c}.xtop.out_p)
    let vbc[5] = sgi - v(x{$c}.xtop.out_n)
    let vbc[6] = sgq - v(x{$c}.xtop.out_p)
    let vbc[7] = sgq - v(x{$c}.xtop.out_n)
    let vbc[8] = v(x{$c}.xtop.i_p) - v(x{$c}.xtop.xsi.dcp)
    let vbc[9] = v(x{$c}.xtop.i_n) - v(x{$c}.xtop.xsi.dcn)
    let vbc[10] = v(x{$c}.xtop.q_p) - v(x{$c}.xtop.xsq.dcp)
    let vbc[11] = v(x{$c}.xtop.q_n) - v(x{$c}.xtop.xsq.dcn)
    let vbc[12] = v(x{$c}.xtop.vqon) - v(vcc)
    let vbc[13] = v(x{$c}.xtop.out_p) - v(vcc)
    let vbc[14] = v(x{$c}.xtop.out_n) - v(vcc)
    let vbc[15] = v(x{$c}.xtop.xbias.vbb) - v(x{$c}.xtop.xbias.vbc2)
    let vbc[16] = v(x{$c}.xtop.xbias.vblb) - v(x{$c}.xtop.xbias.vb_low)
    let vbc[17] = v(x{$c}.xtop.vcas) - v(x{$c}.xtop.sgn_ip)
    let vbc[18] = v(x{$c}.xtop.vcas) - v(x{$c}.xtop.sgn_in)
    let vbc[19] = v(x{$c}.xtop.vcas) - v(x{$c}.xtop.sgn_qp)
    let vbc[20] = v(x{$c}.xtop.vcas) - v(x{$c}.xtop.sgn_qn)
    let vbc[21] = v(x{$c}.xtop.xbias.vb_low) - v(x{$c}.xtop.xbias.xsdi.up)
    let vbc[22] = v(x{$c}.xtop.xbias.vb_low) - v(x{$c}.xtop.xbias.xsdi.un)
    let vbc[23] = v(x{$c}.xtop.xbias.vb_low) - v(x{$c}.xtop.xbias.xsdq.up)
    let vbc[24] = v(x{$c}.xtop.xbias.vb_low) - v(x{$c}.xtop.xbias.xsdq.un)
    let vbc[25] = v(x{$c}.xtop.xbias.xtap) - v(x{$c}.xtop.xbias.pc)

    * print this code's figures
    let cci = v(x{$c}.ci_code)
    let ccq = v(x{$c}.cq_code)
    let csi = v(x{$c}.si_code)
    if $pass = 0
      echo "code_c{$c}_ci = $&cci"
      echo "code_c{$c}_cq = $&ccq"
      echo "code_c{$c}_si = $&csi"
    end
    let m = vecmax(vce)
    let l = vecmax(lv)
    let b = vecmax(vbc)
    let bpair = vecmax(vbc[0,3])
    let bquad = vecmax(vbc[4,7])
    let bdummy = vecmax(vbc[8,12])
    let bfollow = vecmax(vbc[13,14])
    let bbias = vecmax(vbc[15,16])
    let bref = vbc[25]
    let bsign = vecmax(vbc[17,24])
    let sdmin = vecmin(lv[9,12])
    let sdmax = vecmax(lv[9,12])
    let ti = v(x{$c}.xtop.tail_i)
    let td = v(x{$c}.xtop.taild_i)
    if $pass = 0
      echo "vce_max_c{$c}_v = $&m"
      echo "lv_max_c{$c}_v = $&l"
      echo "vbc_pair_c{$c}_v = $&bpair"
      echo "vbc_quad_c{$c}_v = $&bquad"
      echo "vbc_dummy_c{$c}_v = $&bdummy"
      echo "vbc_follower_c{$c}_v = $&bfollow"
      echo "vbc_bias_c{$c}_v = $&bbias"
      echo "vbc_reference_c{$c}_v = $&bref"
      echo "vbc_sign_driver_c{$c}_v = $&bsign"
      echo "sign_drain_min_c{$c}_v = $&sdmin"
      echo "sign_drain_max_c{$c}_v = $&sdmax"
      echo "tail_c{$c}_v = $&ti"
      echo "taild_c{$c}_v = $&td"
    end
    if m > vcemax
      let vcemax = m
    end
    let pm = vecmax(lv[24,43])
    if pm > pmosmax
      let pmosmax = pm
    end
    if l > lvmax
      let lvmax = l
    end
    if b > vbcmax
      let vbcmax = b
    end
  end


  * rule maxima, VBC and a Vbe that shows the temperature reached the models
  let vbcg = v(x32.xtop.vbc)
  let vbe = v(x32.xtop.xbias.vbb)
  if $pass = 0

    * bias windows and rule maxima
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
    echo "lv_pmos_max_v = $&pmosmax"
    echo "vce_max_v = $&vcemax"
    echo "vbc_fwd_max_v = $&vbcmax"
    echo "vbc_v = $&vbcg"
    echo "vbe_v = $&vbe"

    * network I/Q ratio over the code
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
  end
  if $pass = 1
    echo "lv_max_cross_v = $&lvmax"
    echo "lv_pmos_max_cross_v = $&pmosmax"
    echo "vce_max_cross_v = $&vcemax"
    echo "vbc_fwd_max_cross_v = $&vbcmax"
    echo "vbc_cross_v = $&vbcg"
    echo "vbe_cross_v = $&vbe"
  end
end

.endc
.end
