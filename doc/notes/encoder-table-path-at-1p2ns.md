# Encoder: the table's path did not fit a 1.2 ns clock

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

**Fix.** The encoder's clock is 250 MHz (4 ns), and flow/vm_encoder.sdc computes every port's
maximum delay as a quarter of the period (1.0 ns). The job bench and the logic bench run at the same
clock, with 4 ns windows. A run outside CI of the flow at 4 ns routes with no violation and gives
+0.137 ns of setup slack at the slow corner (+1.79 ns at the fast one) and +0.113 ns of hold slack.

The earlier sizing missed two things. At 1.2 ns one stage has room for about 2.5 cells at the slow
corner, while the table needs about 11 levels, so about four register cuts would have been needed.
The 3.2 ns run closed only because the SDC kept a 0.30 ns port budget that its comment called a
quarter of the period. With a true quarter (0.8 ns) the slack at 3.2 ns is about -0.4 ns.
