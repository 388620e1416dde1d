* vm_bias: bias rails and sign drivers from IREF
.subckt vm_bias IREF EN GT4 GT3 GT2 GT1 GT0 SI SQ VBN_I VBN_Q VBC VB_IN VQON VCAS
+ SGN_IP SGN_IN SGN_QP SGN_QN TAIL_I TAILD_I TAIL_Q TAILD_Q BL_IP BL_IN BL_QP BL_QN VB_LOW V12LOW
+ VCC VDD12 VSS

* reference stack
* IREF enters at the top of a replica of the DAC's output stack: a cascode at the output cascode's
* L over the reference diode, which stands for the unit source. XA then sits where the unit sources
* need it, 0.42 V (ff_cold) to 0.55 V (ss_hot), and VBC has no path from VCC (oppoint bench).
* 3 um: VBC 1.27 V at ss_hot, its highest; a narrower device raises VBC and lowers the droop at
* 3.3 V and 85 C, a wider one does the opposite.
xmrc IREF IREF nref VSS sg13_lv_nmos w=3u l=0.13u ng=1
* Each mirror copy at L = 1 um is a multiple of this 3.2 um unit, 25 uA at 27 C (IREF is PTAT).
xmin nref nref VSS VSS sg13_lv_nmos w=12.8u l=1u ng=4
* The cascode gates see the pin through 2 kohm and the capacitor, with no DC through them. The
* replica's own gate is on the pin: gated from VBC, it starved when a solver's gmin loaded VBC, and
* an operating point at ss_hot did not converge.
xrbc IREF VBC VSS rppd w=1u l=7.7u
* 36 um: VBC is kicked up when the reference starts, with the IREF pin; at ss_cold the kick falls
* from 0.14 V with 18 um to 0.11 V (supplies bench, outside CI)
xcbc VBC VSS cap_cmim w=36u l=36u

* PMOS reference
* Two PMOS diodes from VCC, then an npn cascode whose Vce takes up VCC's range (0.46 V at ss_hot
* to 1.42 V at ff_cold), so its emitter ec stays put: ec holds the sink's drain and the second
* cascodes' gates. Its base is a tap on the VB_IN multiplier, which does not follow VCC.
* two units: 50 uA at 27 C through the diodes, 5 um of PMOS finger for each 16.7 uA
xmpd pf pf VCC VCC sg13_lv_pmos w=15u l=1u ng=3
xmcd pcr pcr pf pf sg13_lv_pmos w=15u l=1u ng=3
* Self-heating is off in the bias's npns: each dissipates at most 0.5 mW, and the model's thermal node
* stalls the solver when one starts from zero current, as in power-down and at wake.
xqrc pcr xtap ec VSS npn13G2 Nx=1 selft=0
xmpf er nref VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2

* enable detector
* Two inverters run from VBC, which IREF sets. The first has a strong pull-up and a weak pull-down,
* so it trips near VBC less a PMOS threshold: 0.67 to 0.89 V of EN (enable bench), above the
* 0.62 V under which the VBN replica switches starve. run is then VBC, or VSS in PD and at
* VDD12 = 0 V. Each draws only while EN crosses.
xmdp PD EN VBC VBC sg13_lv_pmos w=4u l=0.13u
xmdn PD EN VSS VSS sg13_lv_nmos w=0.15u l=10u
* second inverter: weak, because VBC feeds it from the IREF pin. While PD crosses it draws a few
* uA, so the pin moves under 6 mV as EN sweeps (enable bench). Drawn at 0.13 um it drew so much
* that with VBC high (the IREF diode too narrow) the loop through the pin found no operating
* point. It drives only the gates of xmrr, xmss, xmbs and xmpe, about 10 fF. Each stands at most VBC.
* The PMOS is small for its strength: in triode until PD rises, its gate charge couples PD's edge
* into run, and at 0.3 x 1 um that lifted run 0.25 V over VBC (wake bench at tt).
xmrp run PD VBC VBC sg13_lv_pmos w=0.15u l=0.5u
xmrn run PD VSS VSS sg13_lv_nmos w=0.15u l=2u

* VDD12 detector
* V12LOW rises to VBC when VDD12 is too low for the DAC's switch drivers, and holds the slices'
* source nodes at VSS there, where every switch is off. Built as the first enable inverter, with
* VDD12 for EN, so it is low before the reference starts on a VDD12 ramp: driven from PD, the
* pull-downs were still on as the reference started and VBN rose 0.100 V over its level against
* 0.077 V without them (supplies bench at ss_cold). Its PMOS is a quarter of xmdp, so it trips at
* a lower VDD12 than the enable detector does at EN; the trip itself has no row of its own.
xmlp V12LOW VDD12 VBC VBC sg13_lv_pmos w=1u l=0.13u
xmln V12LOW VDD12 VSS VSS sg13_lv_nmos w=0.15u l=10u

* enable
* The reference runs only through this cascode, gate on run, which holds the sink's drain 0.45
* to 0.7 V up at any VDD12. In PD it stands ec, a third of VCC.
xmrr ec run er VSS sg13_lv_nmos w=2.4u l=0.13u
* start-up: VB_IN and its tap come from the reference, so the npn on VBC starts it; once the
* tap passes VBC it is off. Its switch, gate on run, opens in PD, so the npn cannot feed the
* reference there whatever VBC is; the npn's emitter then sits under VBC on its own junction,
* and the switch stands at most VBC. 1 um at minimum length passes the start current, which
* flows only while the tap is low and run is at VBC.
xqst pcr VBC es VSS npn13G2 Nx=1 selft=0
xmss es run ec VSS sg13_lv_nmos w=1u l=0.13u
* ec's PD level: a third of VCC, so the second cascodes and the devices above them split VCC in
* PD. Its gate is run, so it holds ec whenever the detector cuts, also with EN high and VDD12 low;
* in operation run is VBC, above the tap but at ff_cold, where it sits 0.07 V under it, far from a
* threshold (enable bench's operating point).
xmpe ec run third third sg13_lv_pmos w=0.5u l=1u
* twice xcpe on the tap: in PD pc follows VCC and pushes ec, through xmpe, onto the tap, which this
* holds to a third of the move, where its diodes want it. With the tap alone a VCC ramp at 1 V/us
* left ec 0.28 V high and a second cascode at 1.53 V (supplies bench at tt). xmpe is off in
* operation, so ec is free at wake.
xcth third VSS cap_cmim w=59u l=59u

* VCC in thirds
* Three equal long diodes, 0.1 to 0.4 uA, on in operation too, so the tap holds only gates and
* leakage in PD. Each stands a third of VCC.
xmda twothirds twothirds VCC VCC sg13_lv_pmos w=0.5u l=20u
xmdb third third twothirds twothirds sg13_lv_pmos w=0.5u l=20u
xmdc VSS VSS third third sg13_lv_pmos w=0.5u l=20u

* first cascodes' gate
* A copy of the two diodes at the reference's density while it runs, so pc sits where pcr does.
* In PD only a quarter of the current stays on, and pc sits 0.95 to 1.3 V under VCC: the mirror
* devices, held off by pf at VCC, and the first cascodes split what lies between VCC and ec.
xmb1 pb1 pb1 VCC VCC sg13_lv_pmos w=0.75u l=1u
xmb2 pc pc pb1 pb1 sg13_lv_pmos w=0.75u l=1u
* pc follows two thirds of ec's fall as the reference starts, so the first cascodes stand less
xcpc pc VCC cap_cmim w=30u l=30u
xcpe pc ec cap_cmim w=42u l=42u
* npn on the tap while the reference runs, npn on VBC in PD, where it carries under 1 uA and so
* may stand more than 1.6 V
xqb1 pc xtap eb VSS npn13G2 Nx=1 selft=0
xqb2 pc VBC eb VSS npn13G2 Nx=1 selft=0
* 0.8 uA always (the unit at a 32nd of its W/L), far above the leakage of the gates on pc at 85 C,
* and 2.5 uA more (a tenth) while the reference runs. IREF still flows in PD, so nref holds and
* xmbk keeps the copy on, while the switch xmbs, gate on run, drops the rest.
xmbk eb nref VSS VSS sg13_lv_nmos w=0.5u l=5u
xmbs eb run ebs VSS sg13_lv_nmos w=0.3u l=0.13u
xmbm ebs nref VSS VSS sg13_lv_nmos w=0.64u l=2u

* DAC references
* Each output is a mirror device and two cascodes, each in its own well: 8 of the diode's 5 um
* fingers for 133 uA into each VBN replica. pc holds the first cascodes about where the reference's
* own second diode sits, so every mirror device sees about the diode's Vsd. The second cascodes, 3/8 as wide, sit on ec and split what is left, so no
* PMOS pair sees more than 1.28 V at 3.3 V (rules bench).
xmpi pi1 pf VCC VCC sg13_lv_pmos w=40u l=1u ng=8
xmci1 pi2 pc pi1 pi1 sg13_lv_pmos w=40u l=1u ng=8
xmci2 VBN_I ec pi2 pi2 sg13_lv_pmos w=15u l=1u ng=3
xmpq pq1 pf VCC VCC sg13_lv_pmos w=40u l=1u ng=8
xmcq1 pq2 pc pq1 pq1 sg13_lv_pmos w=40u l=1u ng=8
xmcq2 VBN_Q ec pq2 pq2 sg13_lv_pmos w=15u l=1u ng=3

* unit-source replicas
* In PD the pull-downs, gate on PD, hold VBN at VSS, also with VDD12 at 0 V, where the replica
* switches are off.
* Small and at L = 0.5 um, so that off in operation each leaks nothing that moves VBN and loads
* it with under 2 fF; in PD the replica diode's leakage is all it sinks. Off, each stands VBN.
xmvi VBN_I PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmvq VBN_Q PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* The slices' tails, the DAC's drains and source nodes behind them: in PD their unit sources and
* input pairs are off, and these hold them at VSS, so no node there is left to leakage. Off in
* operation, each adds a drain of 0.5 um, about 1 fF by estimate, to its tail, and stands TAIL,
* 0.84 to 0.94 V.
xmti TAIL_I PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmtdi TAILD_I PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmtq TAIL_Q PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmtdq TAILD_Q PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* quad bleed sinks
* One npn a pair collector, base on VB_LOW, so each is cut in PD with its base on VSS; off, it
* stands its collector, at most VCC, within vbc_max. VB_LOW less a Vbe, 0.40 to 0.47 V at every
* corner, over 820 ohm: about 0.5 mA at any VCC.
xqbip BL_IP VB_LOW ebip VSS npn13G2 Nx=1 selft=0
xqbin BL_IN VB_LOW ebin VSS npn13G2 Nx=1 selft=0
xqbqp BL_QP VB_LOW ebqp VSS npn13G2 Nx=1 selft=0
xqbqn BL_QN VB_LOW ebqn VSS npn13G2 Nx=1 selft=0
xrbip ebip VSS VSS rppd w=1u l=2.6u
xrbin ebin VSS VSS rppd w=1u l=2.6u
xrbqp ebqp VSS VSS rppd w=1u l=2.6u
xrbqn ebqn VSS VSS rppd w=1u l=2.6u
* BL to VCC: in PD no current reaches cp and cn, so each sits on VCC through its bleed resistor with
* the quads' junctions at zero, and follows it within 10 ns when VCC falls. 98 kohm takes 15 uA of
* the bleed in operation.
xrsip BL_IP VCC VSS rppd w=0.5u l=192u
xrsin BL_IN VCC VSS rppd w=0.5u l=192u
xrsqp BL_QP VCC VSS rppd w=0.5u l=192u
xrsqn BL_QN VCC VSS rppd w=0.5u l=192u
* Each diode has an on-switch replica in series, gate on VDD12, about 2.5 um a unit as the DAC's
* switches are, so the replica's Vds moves with VDD12 as the unit sources' does and the full scale
* holds within 0.9 % over VDD12 (headroom bench at tt). 1.85 units wide for 3.29, 4.11 and 4.89 mA
* at GT = 0, 16 and 31 (tt, oppoint bench). The trim sinks take (31 - GT) units from VBN_I and GT
* units from VBN_Q, plus one fixed unit from VBN_I, so the two currents are equal at GT = 16.
xmri VBN_I VDD12 ri VSS sg13_lv_nmos w=4.75u l=0.13u ng=2
xmdi ri VBN_I VSS VSS sg13_lv_nmos w=7.4u l=0.5u ng=2
xmrq VBN_Q VDD12 rq VSS sg13_lv_nmos w=4.75u l=0.13u ng=2
xmdq rq VBN_Q VSS VSS sg13_lv_nmos w=7.4u l=0.5u ng=2

* trim units
* Every bit, the fixed unit and the diode are fingers of one 0.5 um x 3 um unit, so the steps are
* equal: the largest is 1.05 to 1.08 times the mean (gtrange bench). The diode's 34 units take
* 50 uA, which puts the span from GT = 16 to 31 at 1.62 (ss_cold) to 1.78 dB (ff_cold).
xmpt pt1 pf VCC VCC sg13_lv_pmos w=15u l=1u ng=3
xmct1 pt2 pc pt1 pt1 sg13_lv_pmos w=15u l=1u ng=3
xmct2 trd ec pt2 pt2 sg13_lv_pmos w=5.6u l=1u
xmtd trd trd VSS VSS sg13_lv_nmos w=17u l=3u ng=34
xmt0 t0 trd VSS VSS sg13_lv_nmos w=0.5u l=3u
xmt1 t1 trd VSS VSS sg13_lv_nmos w=1u l=3u ng=2
xmt2 t2 trd VSS VSS sg13_lv_nmos w=2u l=3u ng=4
xmt3 t3 trd VSS VSS sg13_lv_nmos w=4u l=3u ng=8
xmt4 t4 trd VSS VSS sg13_lv_nmos w=8u l=3u ng=16
* fixed unit on VBN_I: mid-scale balanced, 15 steps up and 16 down
xmtc VBN_I trd VSS VSS sg13_lv_nmos w=0.5u l=3u

* trim switches
* GT_k = 1 moves bit k's sink to VBN_Q: I up, Q down.
xms0q VBN_Q GT0 t0 VSS sg13_lv_nmos w=1u l=0.13u
xms0i VBN_I gt0b t0 VSS sg13_lv_nmos w=1u l=0.13u
xms1q VBN_Q GT1 t1 VSS sg13_lv_nmos w=1u l=0.13u
xms1i VBN_I gt1b t1 VSS sg13_lv_nmos w=1u l=0.13u
xms2q VBN_Q GT2 t2 VSS sg13_lv_nmos w=1u l=0.13u
xms2i VBN_I gt2b t2 VSS sg13_lv_nmos w=1u l=0.13u
xms3q VBN_Q GT3 t3 VSS sg13_lv_nmos w=1u l=0.13u
xms3i VBN_I gt3b t3 VSS sg13_lv_nmos w=1u l=0.13u
xms4q VBN_Q GT4 t4 VSS sg13_lv_nmos w=1u l=0.13u
xms4i VBN_I gt4b t4 VSS sg13_lv_nmos w=1u l=0.13u

* trim pin inverters
xmg0n gt0b GT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg0p gt0b GT0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmg1n gt1b GT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg1p gt1b GT1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmg2n gt2b GT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg2p gt2b GT2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmg3n gt3b GT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg3p gt3b GT3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmg4n gt4b GT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmg4p gt4b GT4 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u

* RF decoupling
xcbi VBN_I VSS cap_cmim w=18u l=18u
xcbq VBN_Q VSS cap_cmim w=18u l=18u

* input base rail
* Vbe multiplier with a PTAT pull on its base: VB_IN = Vbe (1 + R1/R2) + Ip R1, R1/R2 = 0.66 and
* Ip R1 = 0.32 V at 27 C, so TAIL = VB_IN - Vbe is nearly flat with temperature.
* feed: 20 units, 333 uA at 27 C. The last device has its gate on ec and works as a switch while
* the reference runs; in PD, with VB_IN at VSS, the three split VCC.
xmpv pv1 pf VCC VCC sg13_lv_pmos w=100u l=1u ng=20
xmcv1 pv2 pc pv1 pv1 sg13_lv_pmos w=100u l=1u ng=20
xmcv2 VB_IN ec pv2 pv2 sg13_lv_pmos w=40u l=0.5u ng=8
xqvb vbc2 vbb VSS VSS npn13G2 Nx=1 selft=0
* diode in the collector, so Qvb sees about a Vbe and not VB_IN's 1.72 to 1.77 V (oppoint bench)
xqvd VB_IN VB_IN vbc2 VSS npn13G2 Nx=1 selft=0
* R1 is tapped a fifth of the way down for the PMOS reference's npn cascodes, and a third of
* the way down for the VCAS string's cut
xr1a VB_IN xtap VSS rppd w=1u l=4.9u
xr1b xtap xtap2 VSS rppd w=1u l=3u
xr1c xtap2 vbb VSS rppd w=1u l=16.7u
xr2 vbb VSS VSS rppd w=1u l=37.3u
* Ip = 50 uA, two units
xmip vbb nref VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2
xcvb VB_IN VSS cap_cmim w=25u l=25u

* sign drivers' lower cascode rail
* The VB_IN multiplier scaled by 0.58: VB_LOW = Vbe (1 + 0.38) + 0.19 V (T/300). On VB_IN the
* lower cascodes would keep only VCAS - VB_IN of Vce, which vanishes at 2.7 V. From VB_LOW the
* steering drains sit 0.40 to 0.47 V up at every corner (rules bench). Qbl sees VB_LOW itself,
* well inside the 1.6 V rule, so it needs no collector diode.
* feed: 9 units, 150 uA at 27 C, cascoded as the DAC references are
xmpl pl1 pf VCC VCC sg13_lv_pmos w=45u l=1u ng=9
xmcl1 pl2 pc pl1 pl1 sg13_lv_pmos w=45u l=1u ng=9
* second cascode 3/8 as wide, as in the DAC references, so it splits what is left of VCC alike
xmcl2 VB_LOW ec pl2 pl2 sg13_lv_pmos w=17u l=1u ng=3
xqbl VB_LOW vblb VSS VSS npn13G2 Nx=1 selft=0
xrla VB_LOW vblb VSS rppd w=1u l=28.3u
xrlb vblb VSS VSS rppd w=1u l=74.4u
* Ip = 25 uA, one unit
xmil vblb nref VSS VSS sg13_lv_nmos w=3.2u l=1u
xcbl VB_LOW VSS cap_cmim w=18u l=18u

* quad-on and upper cascode rails
* A 300 uA string from VCC: 0.15 V to VQON, 0.4 V more to VCAS, then an npn diode and an npn
* cascode on the lower tap, which holds the sink's drain near 0.6 V at any VCC. In PD the tap is at
* VSS, so the cascode cuts the string and stands VCC.
xrq1 VCC VQON VSS rppd w=4u l=7.7u
xrq2 VQON VCAS VSS rppd w=2u l=10.3u
xqd1 VCAS VCAS qd2 VSS npn13G2 Nx=1 selft=0
xqcut qd2 xtap2 qd3 VSS npn13G2 Nx=1 selft=0
* qd2 to VCAS: with the string cut in PD qd2 sits on VCAS, and follows it down when VCC falls
xrsd qd2 VCAS VSS rppd w=0.5u l=192u
xmqs qd3 nref VSS VSS sg13_lv_nmos w=38.4u l=1u ng=8
xcqon VQON VSS cap_cmim w=25u l=25u
xccas VCAS VSS cap_cmim w=18u l=18u

* sign drivers
* The on side sits at VQON's level, 0.12 to 0.23 V below VCC, and the steered side drops 0.36 V
* (ff_cold) to 0.59 V (ss_hot) more (oppoint bench).
xsdi SI SGN_IP SGN_IN VCAS VB_LOW nref VCC VDD12 VSS vm_sgndrv
xsdq SQ SGN_QP SGN_QN VCAS VB_LOW nref VCC VDD12 VSS vm_sgndrv
.ends vm_bias

* vm_sgndrv: one sign driver
.subckt vm_sgndrv S SGP SGN VCAS VBL NREF VCC VDD12 VSS

* loads
* 700 ohm, kept low so the quad bases follow a sign change in a few hundred picoseconds
xrap VCC SGP VSS rppd w=2u l=5.4u
xran VCC SGN VSS rppd w=2u l=5.4u

* cascodes
* Two in series, so that no npn sees more than 1.6 V at 3.3 V and the lv drains stay low.
* Self-heating off, as in the bias: each carries at most the keep-alive and the steering tail,
* about 0.86 mA, at under 1.6 V, so it sets a level a few mV off; in PD each goes to zero
* current, where the model's thermal node stalls the solver.
* upper: base on VCAS, which follows the steered side's level down
xqup SGP VCAS up VSS npn13G2 Nx=1 selft=0
xqun SGN VCAS un VSS npn13G2 Nx=1 selft=0
* shunts across them: in PD up and un sit on the lines at VCC, and follow them down when VCC
* falls; 98 kohm carries 5 uA of the line's current in operation
xrsup SGP up VSS rppd w=0.5u l=192u
xrsun SGN un VSS rppd w=0.5u l=192u
* lower: base on VB_LOW, which does not follow VCC
xqlp up VBL lp VSS npn13G2 Nx=1 selft=0
xqln un VBL ln VSS npn13G2 Nx=1 selft=0

* keep-alives, 214 uA each
xmkp lp NREF VSS VSS sg13_lv_nmos w=27.4u l=1u ng=6
xmkn ln NREF VSS VSS sg13_lv_nmos w=27.4u l=1u ng=6

* steering pair
* S = 1 pulls the P side down (sign -), S = 0 the N side (sign +). The common source sits 0.29 V
* (ss_hot) to 0.40 V (ff_cold) up, enough for the tail sink's Vds (oppoint bench).
xmsp lp S st VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmsn ln sb st VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmst st NREF VSS VSS sg13_lv_nmos w=82.3u l=1u ng=16

* S inverter
xmbn sb S VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbp sb S VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
.ends vm_sgndrv
