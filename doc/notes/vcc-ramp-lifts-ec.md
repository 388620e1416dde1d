# Power-down: a VCC ramp lifts ec

**Seen.** With the macro in power-down and VDD12 up, VCC was taken from 3.0 V to 0 V and back at
1 V/us in the supplies bench at tt (schematic slices, on the work of this change). At the top of
the rise ec stood at 1.276 V where it rests at 0.999 V, and the Q DAC reference's second cascode
(xmcq2) had 1.527 V from drain to source against 1.32 V. Its rest value at 3.3 V is about 1.30 V,
so any overshoot breaks the rule. At 0.33 V/us the figure was still 1.43 V.

**Cause.** In power-down pc hangs from VCC on its two diodes and follows every VCC move one for
one. xcpe (2.6 pF) then pushes the same charge into ec, which xmpe ties to the tap of the diode
string that splits VCC in thirds. That string carries 0.1 to 0.4 uA, far less than the 2.6 uA that
a 1 V/us ramp drives through xcpe, so the tap and ec overshoot and recover over microseconds.

**Attempts.**
1. 5.2 pF from ec to VSS, twice xcpe, so that ec moves a third of VCC's step by capacitive division.
   The VCC ramp was clean (1.20 V, the logic gates), but ec must move as the reference starts, and
   the VDD12 ramp rows went from 1.32 to 1.43 V at 2.7 V and from 1.50 to 1.69 V at 3.3 V, with the
   VBN excess at 0.137 V against 0.1 V. Undone.
2. The same 5.2 pF on the tap instead (xcth). xmpe joins ec to the tap only in power-down, so ec is
   free when the reference starts. VCC ramp at 1 V/us: largest lv pair 1.20 V and most reversed
   emitter-base 1.00 V (xqrc, its rest value). The VDD12 ramp rows stay where they were, 1.32 V at
   2.7 V and 1.46 V at 3.3 V, VBN excess 0.053 and 0.055 V (supplies bench at tt, on the work of
   this change).

3. Attempt 2 at ss_hot: at 1 V/us the VB_IN feed's mirror (xmpv) stood 1.44 V, because pc, held
   by its copy's 0.8 uA, now lags VCC on the rise, and 1.31 V at 0.33 V/us. At 0.1 V/us it stays
   at its rest value, 1.27 V (supplies bench, on the work of this change).

**Fix.** Attempt 2, and the datasheet rates VCC ramps at 0.1 V/us at most, which the rows
vcc_fall_lv_rule and vcc_fall_eb_reverse check at every corner.
