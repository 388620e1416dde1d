# Power-down: the PMOS reference's stacks held VCC by leakage

**Seen.** With the reference cut and its gates left where they fall, the mirror devices' gate pf
and the first cascodes' gate pc both sat within 0.1 V of VCC. The output stacks, with their drains
at VSS, then split VCC by leakage alone: at 3.3 V and 85 C the first cascode stood 1.5 V from gate
to source and 2.0 V from gate to drain with the second cascodes' gate at 1.2 V, and the mirror
device 1.55 to 2.5 V (a standalone deck of one stack, outside CI). A trickle through the reference
does not help: at 1 to 3 uA the mirror device takes only 0.3 V, and the two cascodes are left
1.36 to 1.92 V.

**Cause.** pc is a diode under pf, so it cannot be pulled down in PD without the mirrors
conducting, and a stack of three lv devices has only 0.66 V to spare at 3.3 V.

**Fix.** The cascodes' gate pc comes from a copy of the two diodes that stays on at a quarter of
its current in PD, so pc sits 0.9 to 1.4 V under VCC in either state, and ec, the second
cascodes' gate, is held at a third of VCC in PD by a divider of three long PMOS diodes. In PD the
largest lv pair of the bias is then 1.27 V at ss_hot and 1.32 V at ff_cold, where VDD12 itself
sets it (supplies bench, outside CI, on the work of this commit).
