# The VB_IN multiplier's transistor stood above the 1.6 V rule

**Seen.** Listing each npn13G2's collector and emitter while writing the rules bench: the Vbe
multiplier that makes VB_IN (vm_bias, xqvb) had its collector on VB_IN and its emitter on VSS, so
Vce = VB_IN = 1.72 to 1.77 V at every corner (the first cut's operating points, scratch runs at
tt, ss_cold, ss_hot and ff_cold), over the model's vce_max of 1.6 V.

**Cause.** A Vbe multiplier's transistor carries the whole output voltage across it; VB_IN is
1.66 Vbe + 0.32 V by design.

**Fix.** A diode-connected npn13G2 (xqvd) in the transistor's collector path. R1 still hangs on
VB_IN, so VB_IN = Vbe (1 + R1/R2) + Ip R1 is unchanged, and the transistor sees about 0.85 V. The
rules bench now prints every npn kind's Vce, and the project's row vce_rule holds it at 1.6 V:
worst 1.43 V at ff_cold in the CI run of commit 18abf0a.
