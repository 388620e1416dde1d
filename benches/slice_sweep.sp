* slice_sweep -- one AC code sweep of the I slice at 26 GHz (design review R7): the complex gain
* G(code) from the slice's input pair to RFOUT, with the Q slice present (code 0, no drive), the
* bias at GT = 16, the load, the followers and the next stage. tools/gen_table.py inverts G into the
* encoder's table. Prints one line "gcode CODE RE IM" a code, then the figure g63_db.
.include fixture.sp
.include codebits.sp
.param cinow=0
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
iiref 0 iref {iref}
* the pair is driven by 1 V differential around VB_IN: G is volts out per volt at the pair
eip i_p vb_in vip 0 1
ein i_n vb_in vin 0 1
vaip vip 0 dc 0 ac 0.5
vain vin 0 dc 0 ac 0.5 180
rqp q_p vb_in 1k
rqn q_n vb_in 1k
xsi i_p i_n ei_p ei_n edi_p edi_n tail_i taild_i out_p out_n sgn_ip sgn_in ci5 ci4 ci3 ci2 ci1 ci0 vbn_i vbc vqon vcc vdd12 0 vm_slice
xlip ei_p tail_i ind_q12 l=40p
xlin ei_n tail_i ind_q12 l=40p
xldip edi_p taild_i ind_q12 l=40p
xldin edi_n taild_i ind_q12 l=40p
xsq q_p q_n eq_p eq_n edq_p edq_n tail_q taild_q out_p out_n sgn_qp sgn_qn cq5 cq4 cq3 cq2 cq1 cq0 vbn_q vbc vqon vcc vdd12 0 vm_slice
xlqp eq_p tail_q ind_q12 l=40p
xlqn eq_n tail_q ind_q12 l=40p
xldqp edq_p taild_q ind_q12 l=40p
xldqn edq_n taild_q ind_q12 l=40p
xbias iref gt4 gt3 gt2 gt1 gt0 si sq vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn vcc vdd12 0 vm_bias
xout out_p out_n rfout_p rfout_n vcc 0 vm_out
xload rfout_p rfout_n nextstage
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si=0 sq=0 ci={cinow} cq=0
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt=8 gt=16
.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam cinow = $c
  reset
  ac lin 1 26e9 26e9
  let gre = real(v(rfout_p) - v(rfout_n))
  let gim = imag(v(rfout_p) - v(rfout_n))
  echo "gcode $c $&gre $&gim"
end
let g63 = db(v(rfout_p) - v(rfout_n))
echo "g63_db = $&g63"
.endc
.end
