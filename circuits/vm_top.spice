* vm_top -- the whole analog macro of noon-vector (architecture, blocks, item 6): the all-pass
* network, two slices with their four Le each, the bias, the load and followers.
* Leaf cells come from their own files (signoff supplies them); this file holds vm_top only.
.subckt vm_top RFIN_P RFIN_N RFOUT_P RFOUT_N SI SQ CI5 CI4 CI3 CI2 CI1 CI0 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0
+ QT3 QT2 QT1 QT0 GT4 GT3 GT2 GT1 GT0 IREF VCC VDD12 VSS
xqap RFIN_P RFIN_N i_p i_n q_p q_n vb_in QT3 QT2 QT1 QT0 VDD12 VSS vm_qap
* I slice: Le = 40 pH a side (gm.w.Le = 0.5 at full scale; R1, R9)
xsi i_p i_n ei_p ei_n edi_p edi_n tail_i taild_i out_p out_n sgn_ip sgn_in CI5 CI4 CI3 CI2 CI1 CI0
+ vbn_i vbc vqon VCC VDD12 VSS vm_slice
xlip ei_p tail_i ind_q12 l=40p
xlin ei_n tail_i ind_q12 l=40p
xldip edi_p taild_i ind_q12 l=40p
xldin edi_n taild_i ind_q12 l=40p
* Q slice
xsq q_p q_n eq_p eq_n edq_p edq_n tail_q taild_q out_p out_n sgn_qp sgn_qn CQ5 CQ4 CQ3 CQ2 CQ1 CQ0
+ vbn_q vbc vqon VCC VDD12 VSS vm_slice
xlqp eq_p tail_q ind_q12 l=40p
xlqn eq_n tail_q ind_q12 l=40p
xldqp edq_p taild_q ind_q12 l=40p
xldqn edq_n taild_q ind_q12 l=40p
xbias IREF GT4 GT3 GT2 GT1 GT0 SI SQ vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn
+ VCC VDD12 VSS vm_bias
xout out_p out_n RFOUT_P RFOUT_N VCC VSS vm_out
.ends vm_top
