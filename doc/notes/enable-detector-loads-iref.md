# The enable detector loaded the IREF pin

**Seen.** In the CI run of commit 46339d8 the planted fault vbc_replica_narrow (the IREF stack's
cascode replica a tenth as wide) was not caught: its rules run at ss_hot found no operating point
and ran into the 30-minute limit. A deck of the bias alone with the fault failed the same way for
EN from 0.9 to 1.2 V, and converged with EN at 0 or 1.25 V.

**Cause.** The detector's two inverters run from VBC, which IREF feeds through 2 kohm. The fault
lifts VBC to 1.7 to 1.9 V, so EN at VDD12 (1.08 V at ss_hot) sat inside the detector's crossing.
There the second inverter, drawn at L = 0.13 um, drew a current large enough to move the pin, which
moved VBC and the detector's own threshold: a loop through the pin with no operating point. The
same current moves the pin whenever EN crosses. A second fault showed in the same deck: ec's
power-down level was gated by EN, so when the detector cut with EN high nothing held ec.

**Fix.** The second inverter is weak (0.3/1 um PMOS, 0.15/2 um NMOS): over an EN sweep the pin
moves 3.4 to 5.3 mV and the trip lies at 0.67 V (ff_cold) to 0.89 V (ss_hot) (enable bench, its
rows en_trip and en_iref_move; the bias's schematic alone). ec's power-down level device takes its gate from the detector's
output, and the start-up npn has a switch on the same output, so in power-down it cannot feed the
reference whatever VBC is. The bias alone with the fault then converges at every EN, in power-down
with VBC at 1.94 V.

**The fault.** With the replica a tenth as wide the detector's threshold lies above VDD12, so the
fault puts the macro in power-down, and at the rules deck's crossing pass (3.3 V, VDD12 1.32 V,
85 C) EN sits near the threshold: that operating point was still not found, by gmin or source
stepping or by a power-up transient in 10 ns steps within 5 minutes. The planted fault now draws
the replica two thirds as wide, which a layout slip could as well: VBC rises to about 1.34 V at
ss_hot, the detector stays on, and the same row, vbc_limit, is the one that must fail. The rules
deck tried a power-up over 1 us as its last resort for an operating point; with the milder fault
no operating point needed it (no CI log of commit 6d77be8 shows a transient operating point), so it
was taken out again. In the CI run of commit e8a06eb the fault was caught: vbc_limit failed at
ss_hot and ss_cold.
