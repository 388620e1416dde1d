* vm_bias -- bias of noon-vector: everything follows IREF (100 uA at 27 C, PTAT); no self-biased loop
* and no amplifier with feedback (architecture, blocks, item 4; design review R1, R4, R6).
*   VBN_I, VBN_Q  DAC unit-source gates; their ratio is the 5-bit GT trim (about +/-3 dB of current)
*   VBC           DAC output-cascode gate, from a replica diode
*   VB_IN         input-pair base rail = 1.66 Vbe + 0.32 V (PTAT): TAIL = VB_IN - Vbe stays near 0.85 V
*   VQON, VCAS    VCC - 0.15 V (quad on level, dummy cascodes) and VCC - 0.55 V (sign-driver cascodes)
*   SGN_IP/IN, SGN_QP/QN   quad bases: on = VCC - 0.15 V, off about 0.45 V lower (SI/SQ = 0: P side on)
.subckt vm_bias IREF GT4 GT3 GT2 GT1 GT0 SI SQ VBN_I VBN_Q VBC VB_IN VQON VCAS
+ SGN_IP SGN_IN SGN_QP SGN_QN VCC VDD12 VSS

* ---- IREF mirror. Reference diode: four 3.2 um x 1 um units for 100 uA (25 uA a unit; its Vgs is
* 0.40 V at ff_cold to 0.53 V at ss_hot); every copy below is a multiple of that unit at L = 1 um.
* (Operating points quoted in this file: the oppoint bench, make oppoint, at p = 0 and GT = 16.)
xmin IREF IREF VSS VSS sg13_lv_nmos w=12.8u l=1u ng=4

* ---- DAC references (R1). The VBN_I and VBN_Q diodes are each fed I_P = 141 uA (5.65 units) from
* VDD12; the trim DAC sinks (31 - GT) u from VBN_I and GT u from VBN_Q, and one more u always from
* VBN_I: I_I = I_P - (32 - GT) u, I_Q = I_P - GT u, equal at GT = 16. u (below) is sized so that GT
* moves the I/Q gain at least 1.6 dB each way at every corner (the gtrange bench).
xmpf pf IREF VSS VSS sg13_lv_nmos w=18.1u l=1u ng=4
* PMOS mirror from VDD12: L = 1 um, W = 40 um for 141 uA (Vsg 0.58 V at ff_cold to 0.72 V at ss_hot;
* the outputs keep Vsd = VDD12 - VBN >= 0.52 V)
xmpd pf pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
xmpi VBN_I pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
xmpq VBN_Q pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
* VBN diodes: unit-source replicas (L = 0.5 um), 1.9 units wide: the I DAC's full scale is 3.25, 4.12
* and 4.92 mA at GT = 0, 16 and 31 at tt (oppoint bench)
xmdi VBN_I VBN_I VSS VSS sg13_lv_nmos w=7.6u l=0.5u ng=2
xmdq VBN_Q VBN_Q VSS VSS sg13_lv_nmos w=7.6u l=0.5u ng=2
* trim units: W = 0.5 um, L = 3 um, bit k is 2^k units wide; one device a bit. They mirror
* a diode of their own L (32 uA by W ratio from the PMOS mirror into 18.75 units' width, so u is
* about 1.7 uA), so u : I_P is a
* ratio of like devices; mirrored straight from the L = 1 um reference, the trim's current span
* drifted from 3.2 to 4.3 dB between corners (docs/notes/gt-trim-unit-ratio.md).
xmpt trd pf VDD12 VDD12 sg13_lv_pmos w=9.2u l=1u ng=2
xmtd trd trd VSS VSS sg13_lv_nmos w=9.4u l=3u ng=2
xmt0 t0 trd VSS VSS sg13_lv_nmos w=0.5u l=3u
xmt1 t1 trd VSS VSS sg13_lv_nmos w=1u l=3u
xmt2 t2 trd VSS VSS sg13_lv_nmos w=2u l=3u
xmt3 t3 trd VSS VSS sg13_lv_nmos w=4u l=3u
xmt4 t4 trd VSS VSS sg13_lv_nmos w=8u l=3u ng=2
* one more unit, always on NI: I_I = I_P - (32 - GT) u and I_Q = I_P - GT u are equal at GT = 16, so
* mid-scale is balanced and the trim reaches 15 steps up and 16 down
xmtc VBN_I trd VSS VSS sg13_lv_nmos w=0.5u l=3u
* trim switches: GT_k = 1 takes bit k's sink from NQ (raising I_Q's loss, i.e. I up and Q down)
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
* GT_k# for the I-side switches: minimum inverters on VDD12 (static pins; each drives one 1 um gate)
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
* RF-quiet gates: the unit sources' gates see 0.5 pF each
xcbi VBN_I VSS cap_cmim w=18u l=18u
xcbq VBN_Q VSS cap_cmim w=18u l=18u

* ---- VBC (R4): a diode of low W/L fed from VCC (100 uA at 2.7 V), so the cascodes' sources (XA)
* sit 0.37 V (ss_cold) to 0.52 V (tt) up and the unit sources keep Vds 0.30 to 0.48 V. The feed
* follows VCC: from 2.7 to 3.3 V at tt, VBC moves 137 mV and XA 117 mV (still inside the switch's
* and cascode's room; the headroom row is judged at 2.7 V). A feed that ignores VCC is left for later.
xrbc VCC VBC VSS rppd w=1u l=60u
xmbc VBC VBC VSS VSS sg13_lv_nmos w=1u l=1.2u
xcbc VBC VSS cap_cmim w=18u l=18u

* ---- VB_IN (R6): Vbe multiplier with a PTAT pull on its base. VB_IN = Vbe (1 + R1/R2) + Ip R1
* with R1/R2 = 0.66 and Ip R1 = 0.32 V at 27 C: TAIL = VB_IN - Vbe = 0.66 Vbe + 0.32 V (T/300),
* whose two slopes cancel near 0.85 V (TAIL 0.86-0.92 V at codes 32 and 63 over the corners: rules
* bench). Its feed resistor from VCC lets VB_IN move 43 mV from 2.7 to 3.3 V at tt.
xrfd VCC VB_IN VSS rppd w=2u l=17.7u
xqvb vbc2 vbb VSS VSS npn13G2 Nx=1
* a diode in Qvb's collector: alone, Qvb would see Vce = VB_IN = 1.72-1.77 V, over the 1.6 V rule;
* R1 still hangs on VB_IN, so VB_IN = Vbe (1 + R1/R2) + Ip R1 holds, and Qvb sees about 0.85 V
xqvd VB_IN VB_IN vbc2 VSS npn13G2 Nx=1
xr1 VB_IN vbb VSS rppd w=1u l=24.6u
xr2 vbb VSS VSS rppd w=1u l=37.3u
* Ip = 50 uA (PTAT), two mirror units
xmip vbb IREF VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2
xcvb VB_IN VSS cap_cmim w=25u l=25u

* ---- VQON / VCAS: a string from VCC carrying 300 uA: 0.15 V to VQON, 0.4 V more to VCAS, then two
* npn diodes (each Vce = Vbe, within the 1.6 V rule) so the sink's drain sits 0.37-1.13 V at every
* corner (within the 1.32 V rule).
xrq1 VCC VQON VSS rppd w=4u l=7.7u
xrq2 VQON VCAS VSS rppd w=2u l=10.3u
xqd1 VCAS VCAS qd2 VSS npn13G2 Nx=1
xqd2 qd2 qd2 qd3 VSS npn13G2 Nx=1
xmqs qd3 IREF VSS VSS sg13_lv_nmos w=38.4u l=1u ng=8
xcqon VQON VSS cap_cmim w=25u l=25u
xccas VCAS VSS cap_cmim w=18u l=18u

* ---- sign drivers, one a path. Loads R_a = 700 ohm from VCC, kept low so the quad bases follow a
* sign change well inside the job bench's 1.2 ns windows. Each side carries a 214 uA keep-alive
* (the on level, VQON's: 0.14 to 0.25 V below VCC) and the steered 643 uA drops the off side
* 0.39 V (ff_cold) to 0.61 V (ss_hot) more, IREF being PTAT and rppd's corners apart. Two npn
* cascodes (bases VCAS and VB_IN) split VCC so no npn sees more than 1.6 V and the lv steering
* pair's drains stay near 0.85 V.
xsdi SI SGN_IP SGN_IN VCAS VB_IN IREF VCC VDD12 VSS vm_sgndrv
xsdq SQ SGN_QP SGN_QN VCAS VB_IN IREF VCC VDD12 VSS vm_sgndrv
.ends vm_bias

.subckt vm_sgndrv S SGP SGN VCAS VB_IN NREF VCC VDD12 VSS
xrap VCC SGP VSS rppd w=2u l=5.4u
xran VCC SGN VSS rppd w=2u l=5.4u
* upper cascodes (base VCAS, 0.05 V under the off side's collector: never saturated)
xqup SGP VCAS up VSS npn13G2 Nx=1
xqun SGN VCAS un VSS npn13G2 Nx=1
* lower cascodes (base VB_IN): the steering pair's drains sit at VB_IN - Vbe, about 0.85 V
xqlp up VB_IN lp VSS npn13G2 Nx=1
xqln un VB_IN ln VSS npn13G2 Nx=1
* keep-alives, 214 uA each (8.56 units)
xmkp lp NREF VSS VSS sg13_lv_nmos w=27.4u l=1u ng=6
xmkn ln NREF VSS VSS sg13_lv_nmos w=27.4u l=1u ng=6
* steering pair: S = 1 pulls the P side down (sign -); S = 0 the N side (sign +). 20 um: the
* common source sits 0.35 V (ss_cold) to 0.63 V (ff_cold) up, leaving the tail sink its Vds.
xmsp lp S st VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmsn ln sb st VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmst st NREF VSS VSS sg13_lv_nmos w=82.3u l=1u ng=16
* S# for the N-side switch: an inverter on VDD12 (the pin is static between loads; the job bench
* changes signs every 1.2 ns and measures each state's last 0.5 ns)
xmbn sb S VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbp sb S VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
.ends vm_sgndrv
