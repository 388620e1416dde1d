* vm_qap -- lumped quadrature all-pass network of noon-vector, 24-28 GHz.
*
* Topology (per side; the N side mirrors it, shunt elements are drawn across P and N):
*   RFIN -> Cin -> node a.  I branch: a -> LI -> I, I shunted by RI || CpI   (second-order low-pass)
*                           Q branch: a -> RQ || CpQ -> Q, Q shunted by LQ || trim bank (high-pass)
* The two branches are duals (LI ~ LQ, RI ~ RQ), so they share nearly one denominator and
* Q/I ~ Z(LQ)/RI: a reactance over a resistance, 90 degrees at every frequency and whatever the
* rppd and cap_cmim corners do (the inductors are ideal L + R). A split made of RC time constants
* (LR-CR or a pair of lattice all-pass sections) moved 17-18 degrees between the slow and fast
* corners. CpI and CpQ cancel the inductors' Q = 12 loss (4.8 degrees of lag on its own); Cin, CpI
* and CpQ also flatten the I/Q amplitude over 24-28 GHz, which a bare reactance/resistance ratio
* lets rise by 1.3 dB. The values below were fitted in ngspice at the four sign-off corners
* (benches/qap.sp with the slices' input pairs as load).
* The ratio follows rppd (+/-10 % corners), so the I/Q amplitude moves about +/-0.5 dB with corner
* (the GT trim takes it); the phase does not.
* Level plan (architecture, decision c; design review R2): the network's input is far below 100 ohm
* on purpose; that mismatch with the 100 ohm source puts -12.8 dB from Vs/2 on each pair at the
* highest-gain corner (at most 26 mV peak at -12 dBm available input). The input return loss is
* therefore only about 1.7 dB.
* Bias: VB_IN through rppd to the four outputs; the whole network sits at VB_IN (no DC current
* but the bases'). Trim: QT[3:0] switch a binary cap_cmim bank from Q_P/Q_N to bottom-plate nodes
* that rppd hold at VSS; the lv nMOS see only VDD12 (gate) and 0 V (drain, source, bulk).
.subckt vm_qap RFIN_P RFIN_N I_P I_N Q_P Q_N VB_IN QT3 QT2 QT1 QT0 VDD12 VSS
* ---- input ----
* Cin = 941 fF (25 um square, 1.5 fF/um2): blocks the previous stage's DC; its -j6.5 ohm at 26 GHz
* trims the network's inductive input and so the amplitude slope.
xcinp RFIN_P ap cap_cmim w=25.000u l=25.000u
xcinn RFIN_N an cap_cmim w=25.000u l=25.000u
* ---- I branch: series L, shunt R || C ----
* LI = 55.2 pH (j9.0 ohm at 26 GHz): the dual of LQ, sets the I pole near 26 GHz with RI.
xlip ap I_P ind_q12 l=55.20p
xlin an I_N ind_q12 l=55.20p
* RI = 29.8 ohm across I_P/I_N (14.9 ohm a side): the termination that sets the level split.
* 260 ohm/sq x 0.876/10 sq + 2 x 3.5 ohm heads; 10 um wide for current density and low head R.
xri I_P I_N VSS rppd w=10u l=0.876u
* CpI = 146 fF across I_P/I_N (292 fF a side): phase lead on I that offsets the inductors' loss.
xcpi I_P I_N cap_cmim w=9.810u l=9.810u
* ---- Q branch: series R || C, shunt L || trim bank ----
* RQ = 12.6 ohm a side (the dual of RI): 260 ohm/sq x 0.70/20 sq + 2 x 1.75 ohm heads.
xrqp ap Q_P VSS rppd w=20u l=0.700u
xrqn an Q_N VSS rppd w=20u l=0.700u
* CpQ = 563 fF across each RQ: with CpI, balances the branches' phase and amplitude over the band.
xcqp ap Q_P cap_cmim w=19.320u l=19.320u
xcqn an Q_N cap_cmim w=19.320u l=19.320u
* LQ = 108.7 pH across Q_P/Q_N (54.4 pH a side): with the bank at mid-code (about 250 fF a side)
* gives the Q shunt the reactance of LI, i.e. 90 degrees at 26 GHz.
xlq Q_P Q_N ind_q12 l=108.70p
* ---- trim bank: Cu x 2^k a side, one nMOS across each pair of bottom plates ----
* Cu = 25.6 fF (4.08 um square): 1.1-2.0 degrees of I/Q phase a step at 26 GHz; sized so that the
* seven steps above mid-code still give about -8 degrees at the slow corners.
* The switch carries only the differential current: Ron/2 in series with each side's cap. Unit
* W = 3.1 um: Ron/2 well below the unit cap's 240 ohm, little off-state junction capacitance.
* Bit k: cap x 2^k (area), nMOS W x 2^k (ng = 2^k fingers), so every bit has the same Q.
xc0p Q_P x0p cap_cmim w=4.08u l=4.08u
xc0n Q_N x0n cap_cmim w=4.08u l=4.08u
xm0 x0p QT0 x0n VSS sg13_lv_nmos w=3.1u l=0.13u ng=1
xc1p Q_P x1p cap_cmim w=5.78u l=5.78u
xc1n Q_N x1n cap_cmim w=5.78u l=5.78u
xm1 x1p QT1 x1n VSS sg13_lv_nmos w=6.2u l=0.13u ng=2
xc2p Q_P x2p cap_cmim w=8.20u l=8.20u
xc2n Q_N x2n cap_cmim w=8.20u l=8.20u
xm2 x2p QT2 x2n VSS sg13_lv_nmos w=12.4u l=0.13u ng=4
xc3p Q_P x3p cap_cmim w=11.60u l=11.60u
xc3n Q_N x3n cap_cmim w=11.60u l=11.60u
xm3 x3p QT3 x3n VSS sg13_lv_nmos w=24.8u l=0.13u ng=8
* Bottom plates held at VSS by 10 kohm (far above the caps' reactance): no floating switch node,
* and the Q outputs' 1.6-1.8 V DC never reaches an lv terminal (the caps hold it).
xr0p x0p VSS VSS rppd w=0.5u l=19u
xr0n x0n VSS VSS rppd w=0.5u l=19u
xr1p x1p VSS VSS rppd w=0.5u l=19u
xr1n x1n VSS VSS rppd w=0.5u l=19u
xr2p x2p VSS VSS rppd w=0.5u l=19u
xr2n x2n VSS VSS rppd w=0.5u l=19u
xr3p x3p VSS VSS rppd w=0.5u l=19u
xr3n x3n VSS VSS rppd w=0.5u l=19u
* ---- bias: VB_IN to the four outputs ----
* 4 kohm (7.4/0.5 sq + heads): 0.25 mS against the network's 70-80 mS; about 10 mV drop for the
* bases' current.
xbip VB_IN I_P VSS rppd w=0.5u l=7.4u
xbin VB_IN I_N VSS rppd w=0.5u l=7.4u
xbqp VB_IN Q_P VSS rppd w=0.5u l=7.4u
xbqn VB_IN Q_N VSS rppd w=0.5u l=7.4u
* VDD12 is not used inside: the QT pins drive the switch gates directly at VDD12 logic levels.
.ends vm_qap
