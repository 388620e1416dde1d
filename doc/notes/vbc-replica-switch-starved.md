# VBC: the on-switch replica in the IREF stack starved at the slow corners

**Seen.** The first IREF stack for VBC had three devices, as the DAC's output stack has: a cascode
replica at L = 0.13 um, an on-switch replica with its gate on VDD12, and the reference diode. The
probe and headroom decks (`signoff sim --schematic` at the four corners and at 3.3 V, 85 C, outside
CI, on the work that became commit d5d0385) gave VBC 1.07 to 1.16 V at tt and ff, but 5.08 V at
ss_cold and 4.94 V at ss_hot, where the ideal IREF source drove the pin until the stack conducted.
Widening the switch replica from 3.4 to 48 um brought ss_cold down to 1.37 V, still over the 1.28 V
aim, with 0.21 V across the replica.

**Cause.** The replica's source sits on the reference diode (0.46 to 0.53 V), while the DAC's
switches sit on their unit sources (about 0.35 V). At VDD12 = 1.08 V the replica has 110 mV less
gate drive and more body effect than the switches it copies, so at the slow corners it saturates
instead of sitting in triode, and VBC takes its Vgs.

**Fix.** The switch replica left the VBC stack: IREF now runs through the cascode replica (3 um, L =
0.13 um) straight into the reference diode. The switch's drop is still cancelled where it matters
for the full scale, by the on-switch replicas in series with the VBN diodes. With the cascode
replica at 3 um, VBC is 1.03 to 1.27 V at the four corners and at most 1.27 V at 3.3 V, 85 C, and
the droop is 0.04 to 0.22 % at the corners and 0.16 to 0.24 % at 3.3 V, 85 C (CI run of commit
81807d6, extracted core); the unit sources keep 0.32 to 0.39 V of Vds with TAIL 100 mV low (headroom
bench, the schematic runs above). A narrower replica raises VBC and lowers the droop at 3.3 V, 85 C;
2.5 um gave 1.297 V at ss_hot and 2 um 1.336 V, so 3 um is the narrowest that holds 1.28 V.

**A consequence for the planted fault.** The old circuit fault (the VBC diode four times too wide)
had no device left to patch. A replica ten times too wide (30 um) or at the mirrors' L (1 um) moves
the droop at ss_cold by less than 0.1 %, and one a tenth as wide (0.3 um) puts the cascodes in
triode there and still gives only 0.19 %: once XA is high, the DAC's own switches saturate and
cascode the unit sources. The narrow replica does raise VBC to 1.68 V, so the planted fault is now
that slip, aimed at the vbc_limit row.

**A later failure: the replica's gate starved in the solver.** In the CI run of commit c858d03 one
operating point of the model bench at ss_hot (GT 16, QT 8, I code 63, Q code 24) did not converge:
dynamic and true gmin stepping, source stepping and the transient operating point all failed, and
the IREF-to-VBC resistor warned of its vmax throughout. The replica's gate then sat on VBC, behind
the 2 kohm filter. While the solver loads every node with gmin, VBC sags below the pin, the replica
barely conducts, and the ideal IREF source drives the pin far up. The replica's gate is now on the
pin itself, and VBC still reaches the cascodes through the filter, with no DC through it. The same
model run at ss_hot (`python3 -m model --corner ss_hot` on the extracted core) then converged at
every point with dynamic gmin stepping alone, in 3 minutes, where it had failed after 7.
