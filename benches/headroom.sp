* headroom -- dac_headroom row (specification, definitions: DAC headroom; design review R4): the I
* slice with its bias at full-scale code 63 and GT = 31 (the code that draws most from the I DAC); a
* source in series between TAIL and the emitter inductors lowers TAIL 100 mV below its operating
* point; the figure is the fall of the DAC's output current in percent. The quads' collectors sit on
* VCC and the input bases on VB_IN through 2 kohm, as in the macro. Prints the CI and GT codes read
* back from the pins (R10), each unit source's
* Vds and the cascode's at both points (R4: headroom counted from the switch gate).
.include codebits.sp
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
iiref 0 iref {iref}
rbp i_p vb_in 2k
rbn i_n vb_in 2k
xsi i_p i_n ei_p ei_n edi_p edi_n tail_i taild_i vcc vcc sgn_ip sgn_in ci5 ci4 ci3 ci2 ci1 ci0
+ vbn_i vbc vqon vcc vdd12 0 vm_slice
* the step: V(tail_i) = V(tail_le) + vstep
vstep tail_i tail_le dc 0
xlip ei_p tail_le ind_q12 l=40p
xlin ei_n tail_le ind_q12 l=40p
xldip edi_p taild_i ind_q12 l=40p
xldin edi_n taild_i ind_q12 l=40p
xbias iref gt4 gt3 gt2 gt1 gt0 si sq vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn
+ vcc vdd12 0 vm_bias
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si=0 sq=0 ci=63 cq=0
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=31
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpgt gt_code 0 gt4 gt3 gt2 gt1 gt0 codeprobe
.control
set num_threads=1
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
foreach k 0 1 2 3 4 5
  let vs = v(xsi.s{$k})
  let vsl = vs[1]
  echo "vds_src{$k}_low_v = $&vsl"
end
let vca = v(tail_i) - v(xsi.xa)
let vcal = vca[1]
echo "vds_cascode_low_v = $&vcal"
echo "droop_pct = $&droop"
.endc
.end
