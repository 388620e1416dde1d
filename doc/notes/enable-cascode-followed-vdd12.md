# Reference enable: the first cuts moved the full scale with VDD12

**Seen.** The reference's sink ran through an nMOS with its gate on EN. Narrow (0.3 um), it was
the reference's limit at VDD12 = 1.08 V and the full scale at tt fell from about 3.9 to 3.5 mA.
Wide (2.4 um), it held the sink's drain at EN less a Vgs, 0.41 to 0.60 V over VDD12's range, and
the I full scale at tt moved 2.3 % over VDD12 with the sink at L = 1 um and 2.0 % at L = 8 um
(probe deck, `signoff sim --schematic --at vdd12=1.08,1.32`, outside CI, on the work of this
commit).

**Cause.** EN is VDD12 logic, so any cut that EN drives directly carries VDD12 into the sink's
drain, and the sink's output conductance into the reference current.

**Fix.** Two inverters run from VBC turn EN into run, which is VBC or VSS. The cascode's gate is on
run, so the sink's drain sits at VBC less a Vgs whatever VDD12 is: the full scale moves 0.34 % over
VDD12 at tt (headroom bench, outside CI, on the work of this commit; row fs_vdd12). The first
inverter trips near VBC less a PMOS threshold, above the level at which the VBN replica switches
starve.
