# Power-down: every cut npn crosses Vce 1.6 V while it still conducts

**Seen.** The wake bench judges, over both EN edges, the highest Vce of any npn13G2 that carries
more than 1 uA. At every corner it is 2.7 to 3.3 V, first on the quad bleed sinks (xqbip to xqbqn)
and the follower sinks (xout.xqsp*, xqsn*), and also on the input pairs, the quads, xqcut and the
sign drivers' lower cascodes, each for 5 to 45 ns of an edge at currents from 1 uA to 1 mA (wake
bench on the schematic slice, on the work of this change).

**Cause.** The cuts sit at the foot of a stack between VCC and VSS whose top device has its base on
VCC in power-down: the followers on OUT, the quads on the sign lines. As a cut npn's current falls,
the node above it rises to VCC less a Vbe at that current, some 2.5 V at 3.3 V when 1 uA still
flows, so the cut device holds nearly all of VCC before its current is gone. With two npn in the
stack their Vce add to VCC less the resistor drops, which vanish with the current: at 3.3 V the sum
exceeds twice 1.6 V however the two share it. On a wake the same happens in reverse.

**Status.** Open after the first design, listed in `signoff/pending` (wake_vce_rule) with its best
figure. Meeting the rule needs a third element in each stack that holds its share of VCC at zero
current, such as a cascode npn whose base stays at about 2 V in power-down and in operation, or
lower bases on the followers and quads in power-down, which moves the hazard to them. The model's
vce_max is an open-base figure; whether nanosecond excursions at microamps need the same limit is
for the specification's owner.
