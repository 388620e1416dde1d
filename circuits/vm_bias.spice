* vm_bias: bias rails and sign drivers from IREF
.subckt vm_bias IREF GT4 GT3 GT2 GT1 GT0 SI SQ VBN_I VBN_Q VBC VB_IN VQON VCAS
+ SGN_IP SGN_IN SGN_QP SGN_QN VCC VDD12 VSS

* reference diode
* Each mirror copy at L = 1 um is a multiple of this 3.2 um unit, 25 uA at 27 C (IREF is PTAT).
* Its Vgs is 0.40 V at ff_cold to 0.53 V at ss_hot (oppoint bench).
xmin IREF IREF VSS VSS sg13_lv_nmos w=12.8u l=1u ng=4

* DAC references
* The VBN_I and VBN_Q diodes each take I_P = 141 uA from VDD12. The trim sinks (31 - GT) trim
* units from VBN_I and GT units from VBN_Q, plus one fixed unit from VBN_I, so the two diode
* currents are equal at GT = 16.
xmpf pf IREF VSS VSS sg13_lv_nmos w=18.1u l=1u ng=4
* Vsg 0.58 V (ff_cold) to 0.72 V (ss_hot), leaving Vsd >= 0.52 V on the outputs (oppoint bench)
xmpd pf pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
xmpi VBN_I pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
xmpq VBN_Q pf VDD12 VDD12 sg13_lv_pmos w=40u l=1u ng=8
* unit-source replicas 1.9 units wide, for 3.25, 4.12 and 4.92 mA at GT = 0, 16 and 31 (tt, oppoint)
xmdi VBN_I VBN_I VSS VSS sg13_lv_nmos w=7.6u l=0.5u ng=2
xmdq VBN_Q VBN_Q VSS VSS sg13_lv_nmos w=7.6u l=0.5u ng=2

* trim units
* A unit is 0.5 um x 3 um, about 1.7 uA, mirrored from a diode of its own L fed 32 uA from the PMOS
* mirror. Mirrored straight from the 1 um reference, the trim's span drifted from 3.2 to 4.3 dB
* over the corners (design note "The I/Q full-scale trim (GT) drifted with the corner").
xmpt trd pf VDD12 VDD12 sg13_lv_pmos w=9.2u l=1u ng=2
xmtd trd trd VSS VSS sg13_lv_nmos w=9.4u l=3u ng=2
xmt0 t0 trd VSS VSS sg13_lv_nmos w=0.5u l=3u
xmt1 t1 trd VSS VSS sg13_lv_nmos w=1u l=3u
xmt2 t2 trd VSS VSS sg13_lv_nmos w=2u l=3u
xmt3 t3 trd VSS VSS sg13_lv_nmos w=4u l=3u
xmt4 t4 trd VSS VSS sg13_lv_nmos w=8u l=3u ng=2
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

* DAC cascode gate
* A low W/L diode fed from VCC puts XA at 0.37 V (ss_cold) to 0.52 V (tt). The feed follows VCC,
* so VBC moves 137 mV and XA 117 mV from 2.7 to 3.3 V at tt (oppoint bench).
xrbc VCC VBC VSS rppd w=1u l=60u
xmbc VBC VBC VSS VSS sg13_lv_nmos w=1u l=1.2u
xcbc VBC VSS cap_cmim w=18u l=18u

* input base rail
* Vbe multiplier with a PTAT pull on its base: VB_IN = Vbe (1 + R1/R2) + Ip R1, R1/R2 = 0.66 and
* Ip R1 = 0.32 V at 27 C, so TAIL = VB_IN - Vbe is nearly flat with temperature.
xrfd VCC VB_IN VSS rppd w=2u l=17.7u
xqvb vbc2 vbb VSS VSS npn13G2 Nx=1
* diode in the collector, so Qvb sees about a Vbe and not VB_IN's 1.72 to 1.77 V (oppoint bench)
xqvd VB_IN VB_IN vbc2 VSS npn13G2 Nx=1
xr1 VB_IN vbb VSS rppd w=1u l=24.6u
xr2 vbb VSS VSS rppd w=1u l=37.3u
* Ip = 50 uA, two units
xmip vbb IREF VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2
xcvb VB_IN VSS cap_cmim w=25u l=25u

* sign drivers' lower cascode rail
* The VB_IN multiplier scaled by 0.58: vb_low = Vbe (1 + 0.38) + 0.19 V (T/300). On VB_IN the
* lower cascodes would keep only VCAS - VB_IN of Vce, which vanishes at 2.7 V. From vb_low the
* steering drains sit 0.40 to 0.47 V up at every corner (rules bench). Qbl sees vb_low itself,
* well inside the 1.6 V rule, so it needs no collector diode.
xrlf VCC vb_low VSS rppd w=1u l=40u
xqbl vb_low vblb VSS VSS npn13G2 Nx=1
xrla vb_low vblb VSS rppd w=1u l=28.3u
xrlb vblb VSS VSS rppd w=1u l=74.4u
* Ip = 25 uA, one unit
xmil vblb IREF VSS VSS sg13_lv_nmos w=3.2u l=1u
xcbl vb_low VSS cap_cmim w=18u l=18u

* quad-on and upper cascode rails
* A 300 uA string from VCC: 0.15 V to VQON, 0.4 V more to VCAS, then two npn diodes so that the
* sink's drain stays under 1.32 V and no npn sees more than a Vbe.
xrq1 VCC VQON VSS rppd w=4u l=7.7u
xrq2 VQON VCAS VSS rppd w=2u l=10.3u
xqd1 VCAS VCAS qd2 VSS npn13G2 Nx=1
xqd2 qd2 qd2 qd3 VSS npn13G2 Nx=1
xmqs qd3 IREF VSS VSS sg13_lv_nmos w=38.4u l=1u ng=8
xcqon VQON VSS cap_cmim w=25u l=25u
xccas VCAS VSS cap_cmim w=18u l=18u

* sign drivers
* The on side sits at VQON's level, 0.12 to 0.23 V below VCC, and the steered side drops 0.36 V
* (ff_cold) to 0.59 V (ss_hot) more (oppoint bench).
xsdi SI SGN_IP SGN_IN VCAS vb_low IREF VCC VDD12 VSS vm_sgndrv
xsdq SQ SGN_QP SGN_QN VCAS vb_low IREF VCC VDD12 VSS vm_sgndrv
.ends vm_bias

* vm_sgndrv: one sign driver
.subckt vm_sgndrv S SGP SGN VCAS VBL NREF VCC VDD12 VSS

* loads
* 700 ohm, kept low so the quad bases follow a sign change well inside a 1.2 ns state
xrap VCC SGP VSS rppd w=2u l=5.4u
xran VCC SGN VSS rppd w=2u l=5.4u

* cascodes
* Two in series, so that no npn sees more than 1.6 V at 3.3 V and the lv drains stay low.
* upper: base on VCAS, which follows the steered side's level down
xqup SGP VCAS up VSS npn13G2 Nx=1
xqun SGN VCAS un VSS npn13G2 Nx=1
* lower: base on vb_low, which does not follow VCC
xqlp up VBL lp VSS npn13G2 Nx=1
xqln un VBL ln VSS npn13G2 Nx=1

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
