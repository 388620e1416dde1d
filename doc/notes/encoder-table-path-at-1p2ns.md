# Encoder: the table's path does not fit the job bench's clock

**Seen.** In the kit's stock OpenROAD flow at the job bench's 1.2 ns clock (flow/run.tcl, slow and
fast corners, 5% derate), the encoder routes with no violation and meets hold (+0.11 ns), but its
worst setup slack is -1.81 ns at the slow corner and -0.24 ns at the fast one.

**Cause.** The worst path runs from PH[2] through the 512-entry table to a code register. At the
slow corner (1.08 V, 125 C Liberty) it takes about 2.43 ns after the port: about 0.48 ns in the
buffer trees that the Liberty's fanout limit of 8 builds on each PH and AMP bit, and about 1.95 ns
in nine logic levels. A 1.2 ns cycle leaves about 0.64 ns once the 0.3 ns input delay, 0.05 ns of
uncertainty and 0.19 ns of setup are taken off. The job bench chose 1.2 ns to keep its transient
short, and its logic runs in Icarus, which has no gate delays.

**Attempts.**
1. The flow's own repair at both corners (repair_timing after the clock tree, CORNERS = slow fast):
   the slack stays at -1.81 ns.
2. Synthesis mapped for delay and for area: about 1050 cells either way and the same depth, since
   the table is a 9-input, 13-output function.
3. The clock: with only the period set to 3.2 ns (312 MHz) the same flow closes, +0.10 ns of setup
   slack at the slow corner, no route violation, +0.12 ns of hold slack.

**Fix, not made.** At 1.2 ns the table must be split across register stages, which puts a second
edge between LOAD and the codes and changes the interface that LOAD applies the word on the next
edge. Or the clock is slowed to about 3.2 ns and the job bench's windows with it, which makes its
transient nearly three times as long. Either is a change of the interface or of the bench budget,
so the row stays in signoff/pending with the figures above.
