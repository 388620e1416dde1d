* rules: voltage rules, bias windows and the network's load at every corner
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
vcc vcc 0 dc {vdd}
vdd12 vdd12 0 dc {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

* the macro at one code at a time, both slices at the same code, trim at mid-scale
* Signs are positive except in code 63n, which flips both drivers so that each side of every sign
* driver and quad is seen steered.
.param signow=0 codenow=0
x0 vcc vdd12 sp sn outp outn vm_dut si={signow} sq={signow} ci={codenow} cq={codenow}

.control
set num_threads=1

* figures kept over the codes in the const plot, which every analysis sees
setplot const
let vcemax = 0
let lvmax = 0
let vbcmax = 0
let pmosmax = 0
let tail32 = 0
let tail63 = 0
let vbcg = 0
let vbe = 0
let netphase = unitvec(3)
let netamp = unitvec(3)
foreach pass 0 1

  * second pass: 3.3 V, VDD12 1.32 V, 85 C and IREF 119.32 uA with this corner's devices
  if $pass = 1
    alterparam vdd = 3.3
    alterparam vdd12 = 1.32
    alterparam iref = 119.32e-6
  end
  let const.vcemax = 0
  let const.lvmax = 0
  let const.vbcmax = -10
  let const.pmosmax = 0
  let k = 0
  foreach c 0 32 63 64

    * code 64 stands for 63 with both signs flipped
    if $c = 64
      alterparam signow = 1
      alterparam codenow = 63
      set tag = "63n"
    else
      alterparam signow = 0
      alterparam codenow = $c
      set tag = $c
    end
    reset
    if $pass = 1
      option temp=85
    end
    op
    let vce = unitvec(19)
    let lv = unitvec(44)
    let vbc = unitvec(30)

      * Vce of each kind of npn, P side
      let vce[0] = v(x0.xtop.xsi.cp) - v(x0.xtop.ei_p)
      let vce[1] = v(x0.xtop.out_p) - v(x0.xtop.xsi.cp)
      let vce[2] = v(x0.xtop.out_n) - v(x0.xtop.xsi.cp)
      let vce[3] = v(x0.xtop.xsi.dcp) - v(x0.xtop.edi_p)
      let vce[4] = v(vcc) - v(x0.xtop.xsi.dcp)
      let vce[5] = v(vcc) - v(outp)
      let vce[6] = v(x0.xtop.xbias.vbc2)
      let vce[7] = v(x0.xtop.vb_in) - v(x0.xtop.xbias.vbc2)
      let vce[8] = v(x0.xtop.vcas) - v(x0.xtop.xbias.qd2)
      let vce[9] = v(x0.xtop.xbias.qd2) - v(x0.xtop.xbias.qd3)
      let vce[10] = v(x0.xtop.sgn_ip) - v(x0.xtop.xbias.xsdi.up)
      let vce[11] = v(x0.xtop.sgn_in) - v(x0.xtop.xbias.xsdi.un)
      let vce[12] = v(x0.xtop.xbias.xsdi.up) - v(x0.xtop.xbias.xsdi.lp)
      let vce[13] = v(x0.xtop.xbias.xsdi.un) - v(x0.xtop.xbias.xsdi.ln)
      let vce[14] = v(x0.xtop.xsi.cn) - v(x0.xtop.ei_n)
      let vce[15] = v(x0.xtop.vb_low)
      let vce[16] = v(x0.xtop.xbias.pcr) - v(x0.xtop.xbias.ec)
      let vce[17] = v(x0.xtop.bl_ip) - v(x0.xtop.xbias.ebip)
      let vce[18] = v(x0.xtop.xout.fsp) - v(x0.xtop.xout.esp)

      * nodes that an lv nMOS terminal touches (every lv nMOS bulk is VSS)
      let lv[0] = v(x0.xtop.tail_i)
      let lv[1] = v(x0.xtop.taild_i)
      let lv[2] = v(x0.xtop.tail_q)
      let lv[3] = v(x0.xtop.taild_q)
      let lv[4] = v(x0.xtop.vbc)
      let lv[5] = v(x0.xtop.xsi.xa)
      let lv[6] = v(x0.xtop.xsi.xb)
      let lv[7] = v(x0.xtop.vbn_i)
      let lv[8] = v(x0.xtop.vbn_q)
      let lv[9] = v(x0.xtop.xbias.xsdi.lp)
      let lv[10] = v(x0.xtop.xbias.xsdi.ln)
      let lv[11] = v(x0.xtop.xbias.xsdq.lp)
      let lv[12] = v(x0.xtop.xbias.xsdq.ln)
      let lv[13] = v(x0.xtop.xbias.qd3)
      let lv[14] = v(x0.xtop.xbias.vbb)
      let lv[15] = v(x0.xtop.xbias.xsdi.st)
      let lv[16] = v(vdd12)
      let lv[17] = v(x0.xtop.xbias.vblb)
      let lv[18] = v(x0.xtop.xbias.xsdq.st)
      let lv[19] = v(x0.iref)
      let lv[20] = v(x0.xtop.xbias.ec)
      let lv[21] = v(x0.xtop.xbias.ri)
      let lv[22] = v(x0.xtop.xbias.rq)
      let lv[23] = v(x0.xtop.xbias.trd)

      * PMOS terminal pairs: each device's well is its source
      let lv[24] = v(vcc) - v(x0.xtop.xbias.pf)
      let lv[25] = v(x0.xtop.xbias.pf) - v(x0.xtop.xbias.pcr)
      let lv[26] = v(vcc) - v(x0.xtop.xbias.pi1)
      let lv[27] = v(vcc) - v(x0.xtop.xbias.pq1)
      let lv[28] = v(vcc) - v(x0.xtop.xbias.pt1)
      let lv[29] = v(x0.xtop.xbias.pi1) - v(x0.xtop.xbias.pi2)
      let lv[30] = v(x0.xtop.xbias.pq1) - v(x0.xtop.xbias.pq2)
      let lv[31] = v(x0.xtop.xbias.pt1) - v(x0.xtop.xbias.pt2)
      let lv[32] = v(x0.xtop.xbias.pi1) - v(x0.xtop.xbias.pc)
      let lv[33] = v(x0.xtop.xbias.pq1) - v(x0.xtop.xbias.pc)
      let lv[34] = v(x0.xtop.xbias.pt1) - v(x0.xtop.xbias.pc)
      let lv[35] = v(x0.xtop.xbias.pi2) - v(x0.xtop.vbn_i)
      let lv[36] = v(x0.xtop.xbias.pq2) - v(x0.xtop.vbn_q)
      let lv[37] = v(x0.xtop.xbias.pt2) - v(x0.xtop.xbias.trd)
      let lv[38] = v(x0.xtop.xbias.pi2) - v(x0.xtop.xbias.ec)
      let lv[39] = v(x0.xtop.xbias.pq2) - v(x0.xtop.xbias.ec)
      let lv[40] = v(x0.xtop.xbias.pt2) - v(x0.xtop.xbias.ec)
      let lv[41] = abs(v(x0.xtop.xbias.ec) - v(x0.xtop.vbn_i))
      let lv[42] = abs(v(x0.xtop.xbias.ec) - v(x0.xtop.xbias.trd))
      let lv[43] = abs(v(x0.xtop.xbias.pc) - v(x0.xtop.xbias.pi2))

      * base-collector bias of every npn meant to be forward-active
      * The quad devices whose base is the sign driver's off level are left out: they are cut off, and
      * their base sits at least 300 mV under the on devices' on the same two collectors. Diodes sit
      * at 0 V and are left out too. The input pairs' bases may sit up to 0.2 V over their collectors
      * when cold, by design.
      let sgi = v(x0.xtop.sgn_ip)
      let sgin = v(x0.xtop.sgn_in)
      if sgin > sgi
        let sgi = sgin
      end
      let sgq = v(x0.xtop.sgn_qp)
      let sgqn = v(x0.xtop.sgn_qn)
      if sgqn > sgq
        let sgq = sgqn
      end
      let vbc[0] = v(x0.xtop.i_p) - v(x0.xtop.xsi.cp)
      let vbc[1] = v(x0.xtop.i_n) - v(x0.xtop.xsi.cn)
      let vbc[2] = v(x0.xtop.q_p) - v(x0.xtop.xsq.cp)
      let vbc[3] = v(x0.xtop.q_n) - v(x0.xtop.xsq.cn)
      let vbc[4] = sgi - v(x0.xtop.out_p)
      let vbc[5] = sgi - v(x0.xtop.out_n)
      let vbc[6] = sgq - v(x0.xtop.out_p)
      let vbc[7] = sgq - v(x0.xtop.out_n)
      let vbc[8] = v(x0.xtop.i_p) - v(x0.xtop.xsi.dcp)
      let vbc[9] = v(x0.xtop.i_n) - v(x0.xtop.xsi.dcn)
      let vbc[10] = v(x0.xtop.q_p) - v(x0.xtop.xsq.dcp)
      let vbc[11] = v(x0.xtop.q_n) - v(x0.xtop.xsq.dcn)
      let vbc[12] = v(x0.xtop.vqon) - v(vcc)
      let vbc[13] = v(x0.xtop.out_p) - v(vcc)
      let vbc[14] = v(x0.xtop.out_n) - v(vcc)
      let vbc[15] = v(x0.xtop.xbias.vbb) - v(x0.xtop.xbias.vbc2)
      let vbc[16] = v(x0.xtop.xbias.vblb) - v(x0.xtop.vb_low)
      let vbc[17] = v(x0.xtop.vcas) - v(x0.xtop.sgn_ip)
      let vbc[18] = v(x0.xtop.vcas) - v(x0.xtop.sgn_in)
      let vbc[19] = v(x0.xtop.vcas) - v(x0.xtop.sgn_qp)
      let vbc[20] = v(x0.xtop.vcas) - v(x0.xtop.sgn_qn)
      let vbc[21] = v(x0.xtop.vb_low) - v(x0.xtop.xbias.xsdi.up)
      let vbc[22] = v(x0.xtop.vb_low) - v(x0.xtop.xbias.xsdi.un)
      let vbc[23] = v(x0.xtop.vb_low) - v(x0.xtop.xbias.xsdq.up)
      let vbc[24] = v(x0.xtop.vb_low) - v(x0.xtop.xbias.xsdq.un)
      let vbc[25] = v(x0.xtop.xbias.xtap) - v(x0.xtop.xbias.pcr)
      let vbc[26] = v(x0.xtop.xbias.xtap) - v(x0.xtop.xbias.pc)
      let vbc[27] = v(x0.xtop.xbias.xtap2) - v(x0.xtop.xbias.qd2)
      let vbc[28] = v(x0.xtop.vb_low) - v(x0.xtop.bl_ip)
      let vbc[29] = v(x0.xtop.vb_low) - v(x0.xtop.xout.fsp)


    * print this code's figures
    let cci = v(x0.ci_code)
    let ccq = v(x0.cq_code)
    let csi = v(x0.si_code)
    let m = vecmax(vce)
    let l = vecmax(lv)
    let b = vecmax(vbc)
    let bpair = vecmax(vbc[0,3])
    let bquad = vecmax(vbc[4,7])
    let bdummy = vecmax(vbc[8,12])
    let bfollow = vecmax(vbc[13,14])
    let bbias = vecmax(vbc[15,16])
    let bsink = vecmax(vbc[28,29])
    let bref = vecmax(vbc[25,27])
    let bsign = vecmax(vbc[17,24])
    let sdmin = vecmin(lv[9,12])
    let sdmax = vecmax(lv[9,12])
    let ti = v(x0.xtop.tail_i)
    let td = v(x0.xtop.taild_i)
    if $pass = 0
      echo "code_c{$tag}_ci = $&cci"
      echo "code_c{$tag}_cq = $&ccq"
      echo "code_c{$tag}_si = $&csi"
      echo "vce_max_c{$tag}_v = $&m"
      echo "lv_max_c{$tag}_v = $&l"
      echo "vbc_pair_c{$tag}_v = $&bpair"
      echo "vbc_quad_c{$tag}_v = $&bquad"
      echo "vbc_dummy_c{$tag}_v = $&bdummy"
      echo "vbc_follower_c{$tag}_v = $&bfollow"
      echo "vbc_bias_c{$tag}_v = $&bbias"
      echo "vbc_reference_c{$tag}_v = $&bref"
      echo "vbc_sinks_c{$tag}_v = $&bsink"
      echo "vbc_sign_driver_c{$tag}_v = $&bsign"
      echo "sign_drain_min_c{$tag}_v = $&sdmin"
      echo "sign_drain_max_c{$tag}_v = $&sdmax"
      echo "tail_c{$tag}_v = $&ti"
      echo "taild_c{$tag}_v = $&td"
    end
    let pm = vecmax(lv[24,43])
    if m > const.vcemax
      let const.vcemax = m
    end
    if pm > const.pmosmax
      let const.pmosmax = pm
    end
    if l > const.lvmax
      let const.lvmax = l
    end
    if b > const.vbcmax
      let const.vbcmax = b
    end

    * VBC and a Vbe that shows the temperature reached the models, at code 32
    if $c = 32
      let const.vbcg = v(x0.xtop.vbc)
      let const.vbe = v(x0.xtop.xbias.vbb)
      let const.tail32 = ti
    end
    if $c = 63
      let const.tail63 = ti
    end

    * network I/Q ratio at codes 0, 32 and 63
    if $pass = 0
      if $c < 64
        ac lin 1 26e9 26e9
        let r = (v(x0.xtop.q_p) - v(x0.xtop.q_n))/(v(x0.xtop.i_p) - v(x0.xtop.i_n))
        let dph = 180/pi*ph(r)
        let dam = db(r)
        echo "net_phase_c{$c}_deg = $&dph"
        echo "net_amp_c{$c}_db = $&dam"
        let const.netphase[k] = dph
        let const.netamp[k] = dam
        let k = k + 1
      end
    end
  end

  * rule maxima over the codes
  let vcemax = const.vcemax
  let lvmax = const.lvmax
  let vbcmax = const.vbcmax
  let pmosmax = const.pmosmax
  let vbcg = const.vbcg
  let vbe = const.vbe
  if $pass = 0
    let t32 = const.tail32
    let t63 = const.tail63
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
    let phs = vecmax(const.netphase) - vecmin(const.netphase)
    let ams = vecmax(const.netamp) - vecmin(const.netamp)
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
