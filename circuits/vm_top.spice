* vm_top: the analog macro
.subckt vm_top RFIN_P RFIN_N RFOUT_P RFOUT_N SI SQ CI5 CI4 CI3 CI2 CI1 CI0 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0
+ QT3 QT2 QT1 QT0 GT4 GT3 GT2 GT1 GT0 EN IREF VCC VDD12 VSS

* quadrature network
xqap RFIN_P RFIN_N i_p i_n q_p q_n vb_in QT3 QT2 QT1 QT0 VDD12 VSS vm_qap

* I slice, Le = 40 pH a side (gm.w.Le about 0.5 at full scale)
xsi i_p i_n ei_p ei_n edi_p edi_n tail_i taild_i out_p out_n sgn_ip sgn_in CI5 CI4 CI3 CI2 CI1 CI0
+ vbn_i vbc vqon bl_ip bl_in v12low VCC VDD12 VSS vm_slice
xlip ei_p tail_i ind_q12 l=40p
xlin ei_n tail_i ind_q12 l=40p
xldip edi_p taild_i ind_q12 l=40p
xldin edi_n taild_i ind_q12 l=40p

* Q slice
xsq q_p q_n eq_p eq_n edq_p edq_n tail_q taild_q out_p out_n sgn_qp sgn_qn CQ5 CQ4 CQ3 CQ2 CQ1 CQ0
+ vbn_q vbc vqon bl_qp bl_qn v12low VCC VDD12 VSS vm_slice
xlqp eq_p tail_q ind_q12 l=40p
xlqn eq_n tail_q ind_q12 l=40p
xldqp edq_p taild_q ind_q12 l=40p
xldqn edq_n taild_q ind_q12 l=40p

* bias and sign drivers
xbias IREF EN GT4 GT3 GT2 GT1 GT0 SI SQ vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn
+ tail_i taild_i tail_q taild_q bl_ip bl_in bl_qp bl_qn vb_low v12low VCC VDD12 VSS vm_bias

* load and followers
xout out_p out_n RFOUT_P RFOUT_N vb_low VCC VSS vm_out

* estimated wire loads between blocks
* Each RF line is taken as 2.5 um of Metal5 or TopMetal1 over substrate, 0.08 fF/um to VSS (the
* kit's extraction table: about 6 aF/um2 of area and 30 to 37 aF/um of each edge), and 0.03 fF/um
* to its partner 2.5 um away. Lengths come from a floorplan of the network (about 200 x 150 um,
* its coils outside the cores), the two slices side by side under the shared load, and the load's
* two coils beside the followers. The slices' inner wiring is the extracted core's.
* network to pairs, 80 um a line
cwi_p i_p VSS 6.4f
cwi_n i_n VSS 6.4f
cwi_d i_p i_n 2.4f
cwq_p q_p VSS 6.4f
cwq_n q_n VSS 6.4f
cwq_d q_p q_n 2.4f
* emitters to Le and Le to TAIL, 20 um each way: 40 um a side
cwei_p ei_p VSS 1.6f
cwei_n ei_n VSS 1.6f
cwti tail_i VSS 3.2f
cwedi_p edi_p VSS 1.6f
cwedi_n edi_n VSS 1.6f
cwtdi taild_i VSS 3.2f
cweq_p eq_p VSS 1.6f
cweq_n eq_n VSS 1.6f
cwtq tail_q VSS 3.2f
cwedq_p edq_p VSS 1.6f
cwedq_n edq_n VSS 1.6f
cwtdq taild_q VSS 3.2f
* quad collectors to the load and on to the followers' bases, 150 um a line
cwo_p out_p VSS 12f
cwo_n out_n VSS 12f
cwo_d out_p out_n 4.5f
* followers to the next stage, 100 um a line
cwr_p RFOUT_P VSS 8f
cwr_n RFOUT_N VSS 8f
cwr_d RFOUT_P RFOUT_N 3f
* sign lines from the drivers to each quad's bases, 100 um a line
cwsi_p sgn_ip VSS 8f
cwsi_n sgn_in VSS 8f
cwsq_p sgn_qp VSS 8f
cwsq_n sgn_qn VSS 8f
.ends vm_top
