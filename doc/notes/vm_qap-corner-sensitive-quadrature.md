# vm_qap: a quadrature set by an RC product moves 17 degrees between corners

**Attempt.** The first-order LR-CR constant-resistance split (I: series L into R; Q: series C into
R; L = R²C), and then a pair of first-order lattice all-pass sections (Dome pair, time constants
1/(2.414·ω0) and 2.414/ω0), both with rppd terminations and cap_cmim capacitors. The first was
worked from its phase formula, the second in a small nodal model with Q = 12 inductors and the
slices' input admittance as load.

**Failure.** The I/Q phase at the fast corner, with the network centred at the slow corner:
- LR-CR: 90 + atan(ωL/R) − atan(ωRC) = 107 degrees (17 degrees off).
- Lattice pair: 72 degrees (18 degrees off); at tt already 10 degrees off.
Either is far outside the ±4 degrees that QT (±8 degrees) leaves room for.

**Cause.** The sign-off corners move rppd (234/260/286 ohm/sq) and cap_cmim (±10 %) together, while
ind_q12 is an ideal L: from slow to fast, RC falls 33 % and R·√(C/L) by 26 %. In the LR-CR split the
quadrature needs L/R = RC; in the lattice it needs R² = L/C. Both put the corner into the phase.

**Fix.** Dual branches that share one denominator: I is series L into shunt R, Q is series R into
shunt L. Then H_Q/H_I = jωL/R exactly, for any R and C: the corner moves only the amplitude ratio
(±0.5 dB, which GT trims), never the phase. Small caps across the two R's cancel the inductors'
Q = 12 loss (4.8 degrees), and the input DC block plus those caps flatten the amplitude slope that a
bare ωL/R ratio has (1.3 dB over 24–28 GHz). Result in benches/qap.sp: quadrature error −2.0 to
+2.0 degrees over 24–28 GHz at all four corners, I/Q amplitude −0.53 to +0.56 dB.
