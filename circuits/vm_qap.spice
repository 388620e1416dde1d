* vm_qap: quadrature all-pass network
* Per side, from node a behind Cin: the I branch is series LI into RI || CpI (low-pass), the Q branch
* series RQ || CpQ into LQ || trim bank (high-pass). The branches are near duals, so Q/I is close to
* Z(LQ)/RI, a reactance over a resistance, and stays near 90 deg whatever the rppd and cap_cmim
* corners do. An RC split moved 17 to 18 deg between the slow and fast corners.
* The input sits far below 100 ohm on purpose: the mismatch with the source sets the level at the
* pairs (26 mV peak at most at -12 dBm), so the input return loss is only about 1.7 dB.
.subckt vm_qap RFIN_P RFIN_N I_P I_N Q_P Q_N VB_IN QT3 QT2 QT1 QT0 VDD12 VSS

* input coupling
* 941 fF: its -j6.5 ohm also trims the network's inductive input and the amplitude slope
xcinp RFIN_P ap cap_cmim w=25.000u l=25.000u
xcinn RFIN_N an cap_cmim w=25.000u l=25.000u

* I branch
* LI 55.2 pH (j9.0 ohm): the dual of LQ, I pole near 26 GHz with RI
xlip ap I_P ind_q12 l=55.20p
xlin an I_N ind_q12 l=55.20p
* RI 29.8 ohm differential: the termination that sets the level split; 10 um wide for current
* density and low head resistance
xri I_P I_N VSS rppd w=10u l=0.876u
* CpI 146 fF differential: lead that offsets the coils' loss and flattens the I/Q ratio
xcpi I_P I_N cap_cmim w=9.810u l=9.810u

* Q branch
* RQ 12.6 ohm a side, the dual of RI
xrqp ap Q_P VSS rppd w=20u l=0.700u
xrqn an Q_N VSS rppd w=20u l=0.700u
* CpQ 563 fF across each RQ: balances the branches' phase and amplitude over the band
xcqp ap Q_P cap_cmim w=19.320u l=19.320u
xcqn an Q_N cap_cmim w=19.320u l=19.320u
* LQ 124 pH differential: with the Q bank at code 8 and the I bank at code 7 (its complement),
* quadrature at 26 GHz within 1 deg at the four corners (benches/qap.sp)
xlq Q_P Q_N ind_q12 l=124.0p

* quadrature trim, Q side
* Bit k adds 2^k units of 16.6 fF a side across Q_P/Q_N, lowering the Q phase. On the Q shunt
* alone the steps shrank with code, since the bank also detunes LQ, and codes 8 to 14 reached
* only -6.2 deg at ss_hot. The complementary I-side bank below restores the range.
* Switch unit 3.1 um: Ron/2 well below the unit's reactance; W and fingers scale with the bit.
xc0p Q_P x0p cap_cmim w=3.289u l=3.289u
xc0n Q_N x0n cap_cmim w=3.289u l=3.289u
xm0 x0p QT0 x0n VSS sg13_lv_nmos w=3.1u l=0.13u ng=1
xc1p Q_P x1p cap_cmim w=4.660u l=4.660u
xc1n Q_N x1n cap_cmim w=4.660u l=4.660u
xm1 x1p QT1 x1n VSS sg13_lv_nmos w=6.2u l=0.13u ng=2
xc2p Q_P x2p cap_cmim w=6.611u l=6.611u
xc2n Q_N x2n cap_cmim w=6.611u l=6.611u
xm2 x2p QT2 x2n VSS sg13_lv_nmos w=12.4u l=0.13u ng=4
xc3p Q_P x3p cap_cmim w=9.352u l=9.352u
xc3n Q_N x3n cap_cmim w=9.352u l=9.352u
xm3 x3p QT3 x3n VSS sg13_lv_nmos w=24.8u l=0.13u ng=8

* quadrature trim, I side
* Bit k's complement adds 2^k units of 8.4 fF a side across I_P/I_N, raising the I lag, so every
* code step moves quadrature the same way on both branches. Its steps grow where the Q side's
* shrink: 1.3 to 2.3 deg a step, at least +12.5 and -9.0 deg from code 8 to codes 1 and 14 at
* every corner (benches/qap.sp).
xc4p I_P y0p cap_cmim w=2.344u l=2.344u
xc4n I_N y0n cap_cmim w=2.344u l=2.344u
xm4 y0p qtb0 y0n VSS sg13_lv_nmos w=1.02u l=0.13u ng=1
xc5p I_P y1p cap_cmim w=3.320u l=3.320u
xc5n I_N y1n cap_cmim w=3.320u l=3.320u
xm5 y1p qtb1 y1n VSS sg13_lv_nmos w=2.04u l=0.13u ng=2
xc6p I_P y2p cap_cmim w=4.711u l=4.711u
xc6n I_N y2n cap_cmim w=4.711u l=4.711u
xm6 y2p qtb2 y2n VSS sg13_lv_nmos w=4.08u l=0.13u ng=4
xc7p I_P y3p cap_cmim w=6.664u l=6.664u
xc7n I_N y3n cap_cmim w=6.664u l=6.664u
xm7 y3p qtb3 y3n VSS sg13_lv_nmos w=8.16u l=0.13u ng=8

* complements on VDD12, each driving one switch gate
xmi0n qtb0 QT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi0p qtb0 QT0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmi1n qtb1 QT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi1p qtb1 QT1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmi2n qtb2 QT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi2p qtb2 QT2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
xmi3n qtb3 QT3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi3p qtb3 QT3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u

* switch nodes held at VSS
* 10 kohm, far above the caps' reactance: no floating switch node, and the outputs' 1.6 to 1.8 V
* never reaches an lv terminal (the caps hold it)
xr0p x0p VSS VSS rppd w=0.5u l=19u
xr0n x0n VSS VSS rppd w=0.5u l=19u
xr1p x1p VSS VSS rppd w=0.5u l=19u
xr1n x1n VSS VSS rppd w=0.5u l=19u
xr2p x2p VSS VSS rppd w=0.5u l=19u
xr2n x2n VSS VSS rppd w=0.5u l=19u
xr3p x3p VSS VSS rppd w=0.5u l=19u
xr3n x3n VSS VSS rppd w=0.5u l=19u
xr4p y0p VSS VSS rppd w=0.5u l=19u
xr4n y0n VSS VSS rppd w=0.5u l=19u
xr5p y1p VSS VSS rppd w=0.5u l=19u
xr5n y1n VSS VSS rppd w=0.5u l=19u
xr6p y2p VSS VSS rppd w=0.5u l=19u
xr6n y2n VSS VSS rppd w=0.5u l=19u
xr7p y3p VSS VSS rppd w=0.5u l=19u
xr7n y3n VSS VSS rppd w=0.5u l=19u

* input-pair bias
* 4 kohm from VB_IN to each output: 0.25 mS against the network's 70 to 80 mS, about 10 mV of
* drop for the bases' current
xbip VB_IN I_P VSS rppd w=0.5u l=7.4u
xbin VB_IN I_N VSS rppd w=0.5u l=7.4u
xbqp VB_IN Q_P VSS rppd w=0.5u l=7.4u
xbqn VB_IN Q_N VSS rppd w=0.5u l=7.4u
.ends vm_qap
