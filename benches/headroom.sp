* headroom: DAC current with TAIL 100 mV low
* The I slice runs at full scale (code 63) and GT = 31, the code that draws most from the I DAC.
* A source between TAIL and the emitter inductors lowers TAIL 100 mV below its operating point, and
* droop_pct is the fall of the DAC's output current. The quads' collectors sit on VCC and the input
* bases on VB_IN through 2 kohm, as in the macro. The deck serves both configurations: where
* vm_bias and ind_q12 are listed cells, signoff drops the copies included here.
.include ../circuits/vm_bias.spice
.include ../circuits/lumped.spice
.include codebits.sp

* supplies and reference
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
ven en 0 {vdd12}
iiref 0 iref {iref}

* slice with its input bias
rbp i_p vb_in 2k
rbn i_n vb_in 2k
xsi i_p i_n ei_p ei_n edi_p edi_n tail_i taild_i vcc vcc sgn_ip sgn_in ci5 ci4 ci3 ci2 ci1 ci0
+ vbn_i vbc vqon bl_ip bl_in v12low vcc vdd12 0 vm_slice

* step source: V(tail_i) = V(tail_le) + vstep
vstep tail_i tail_le dc 0
xlip ei_p tail_le ind_q12 l=40p
xlin ei_n tail_le ind_q12 l=40p
xldip edi_p taild_i ind_q12 l=40p
xldin edi_n taild_i ind_q12 l=40p

* bias, codes and their read-back; the Q slice's bleed sinks draw from VCC
xbias iref en gt4 gt3 gt2 gt1 gt0 si sq vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn
+ tail_i taild_i 0 0 bl_ip bl_in vcc vcc vb_low v12low vcc vdd12 0 vm_bias
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si=0 sq=0 ci=63 cq=0
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=31
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpgt gt_code 0 gt4 gt3 gt2 gt1 gt0 codeprobe

.control
set num_threads=1

* keep the nominal figures in the const plot, which every analysis sees
setplot const
let fs_nom = 0
let v12_nom = 0
let fs_sweep = unitvec(4)
let vbc_sweep = unitvec(2)
let ci_read = unitvec(5)
let gt_read = unitvec(5)
echo "headroom: operating point, then TAIL 100 mV lower"
dc vstep 0 -0.1 -0.1
let idac = abs(i(vstep))*1e3
let i0 = idac[0]
let i1 = idac[1]
let droop = 100*(i0 - i1)/i0
let vt0 = v(tail_i)[0]
let vt1 = v(tail_i)[1]
let cci = v(ci_code)[0]
let cgt = v(gt_code)[0]
echo "code_ci = $&cci"
echo "code_gt = $&cgt"
echo "i_fullscale_ma = $&i0"
echo "tail_op_v = $&vt0"
echo "tail_low_v = $&vt1"

* unit-source and cascode Vds at the lowered TAIL, counted from the switch gate
foreach k 0 1 2 3 4 5
  let vs = v(xsi.s{$k})
  let vsl = vs[1]
  echo "vds_src{$k}_low_v = $&vsl"
end
let vca = v(tail_i) - v(xsi.xa)
let vcal = vca[1]
echo "vds_cascode_low_v = $&vcal"
echo "droop_pct = $&droop"
let const.fs_nom = i0
let const.v12_nom = v(vdd12)[0]
let vbe = v(i_p)[0] - v(ei_p)[0]
let vbcn = v(vbc)[0]
echo "vbe_v = $&vbe"
echo "vbc_v = $&vbcn"

* full scale at VDD12 1.08 and 1.32 V
echo "headroom: full scale over VDD12, then over VCC"
alterparam vdd12 = 1.08
reset
op
let const.fs_sweep[0] = abs(i(vstep))*1e3
let const.ci_read[0] = v(ci_code)
let const.gt_read[0] = v(gt_code)
alterparam vdd12 = 1.32
reset
op
let const.fs_sweep[1] = abs(i(vstep))*1e3
let const.ci_read[1] = v(ci_code)
let const.gt_read[1] = v(gt_code)
let v12 = const.v12_nom
alterparam vdd12 = $&v12

* full scale and VBC at VCC 2.7 and 3.3 V
alterparam vdd = 2.7
reset
op
let const.fs_sweep[2] = abs(i(vstep))*1e3
let const.ci_read[2] = v(ci_code)
let const.gt_read[2] = v(gt_code)
let const.vbc_sweep[0] = v(vbc)
alterparam vdd = 3.3
reset
op
let const.fs_sweep[3] = abs(i(vstep))*1e3
let const.ci_read[3] = v(ci_code)
let const.gt_read[3] = v(gt_code)
let const.vbc_sweep[1] = v(vbc)
let fs = const.fs_sweep
let nom = const.fs_nom
let f12 = fs[0,1]
let fvcc = fs[2,3]
let a12 = fs[0]
let b12 = fs[1]
let avcc = fs[2]
let bvcc = fs[3]
let m12 = 100*(vecmax(f12) - vecmin(f12))/nom
let mvcc = 100*(vecmax(fvcc) - vecmin(fvcc))/nom
let vb = const.vbc_sweep
let mvbc = 1000*abs(vb[1] - vb[0])
echo "i_fullscale_vdd12_low_ma = $&a12"
echo "i_fullscale_vdd12_high_ma = $&b12"
echo "i_fullscale_vcc_low_ma = $&avcc"
echo "i_fullscale_vcc_high_ma = $&bvcc"
echo "fs_vdd12_move_pct = $&m12"
echo "fs_vcc_move_pct = $&mvcc"
echo "vbc_vcc_move_mv = $&mvbc"

* droop at 3.3 V, VDD12 1.32 V, 85 C and IREF 119.32 uA, with this corner's devices
echo "headroom: the same step at 3.3 V and 85 C"
alterparam vdd = 3.3
alterparam vdd12 = 1.32
alterparam iref = 119.32e-6
reset
option temp=85
dc vstep 0 -0.1 -0.1
let idx = abs(i(vstep))*1e3
let ix0 = idx[0]
let ix1 = idx[1]
let droopx = 100*(ix0 - ix1)/ix0
let vbex = v(i_p)[0] - v(ei_p)[0]
let vbcx = v(vbc)[0]
let vtx = v(tail_i)[0]
let const.ci_read[4] = v(ci_code)[0]
let const.gt_read[4] = v(gt_code)[0]

* stop if any pass found other codes on the pins
let cr = const.ci_read
let gr = const.gt_read
if vecmin(cr) < 62.5
  echo "headroom: the I code read back as $&cr in the supply and crossing passes, not 63"
  quit 1
end
if vecmax(cr) > 63.5
  echo "headroom: the I code read back as $&cr in the supply and crossing passes, not 63"
  quit 1
end
if vecmin(gr) < 30.5
  echo "headroom: GT read back as $&gr in the supply and crossing passes, not 31"
  quit 1
end
echo "i_fullscale_cross_ma = $&ix0"
echo "tail_op_cross_v = $&vtx"
echo "vbc_cross_v = $&vbcx"
echo "vbe_cross_v = $&vbex"
echo "droop_cross_pct = $&droopx"
.endc
.end
