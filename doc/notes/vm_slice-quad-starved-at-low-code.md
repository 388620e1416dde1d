# vm_slice: the quad starved at low codes, so the slice's phase turned with its code

**Failure.** A transistor sweep of the 128 phase states gave a least adjacent step of 0.89 degrees
at ss_hot and 0.88 degrees on sample 1 at ss_cold after trim, always at p = 0 to 1 and 64 to 65,
where the Q slice runs at code 3. The slice sweep showed G(3) lagging G(63) by 45 degrees at tt
and 56 degrees at ss_hot.

**Cause.** At code 3 the slice carries about 0.2 mA, some 26 uA in each on quad device (19 uA at
ss_cold). The quad's fT then falls toward the carrier, and the common-base stage's phase at low
codes moves with corner. The encoder's table inverts the slice's gain at one corner only, so the
other corners kept the difference.

**Fix.** A 4 kohm rppd from each pair collector to VSS, 0.41 mA at 2.7 V and 0.57 mA at 3.3 V, so
each on quad device keeps at least 0.1 mA at every code. On the schematic the lag at code 3 fell
to 1.6 degrees at tt and 12 degrees at ss_hot. The encoder's table is made at tt, whose curve lies
within 0.13 degrees RMS of the mean of the ss_hot and ff_cold curves over codes 2 to 62 on the
extracted core. With the drawn core, `make sweep` at the four corners gives least steps of 2.1
to 2.2 degrees (doc/sweep.md).

**Left.** The drawn slice puts 35 to 42 fF of wiring on each pair collector, which brings the lag
at low codes back (20 degrees at code 3 at tt) and keeps the corners apart: between ss_hot and
ff_cold the slice's phase at code 16 differs by 11.8 degrees. That spread shows as AM-PM, +5.2
degrees at ff_cold (a = 15), against a target of 4. Three attempts were recorded:
1. the 4 kohm bleed and the table at tt (above);
2. a Q sign bit in the table, so that states near p = 0 can turn back where the slice leads at low
   current: on the schematic it took the table's own AM-PM at tt from 6.4 to 3.6 degrees; the
   extracted slice lags at tt, so the present table does not use it;
3. in scratch copies of the extracted netlist, the bleed doubled (2 kohm) or the pair collectors'
   wiring cut to 40 percent: the ss_hot to ff_cold spread at code 16 fell from 11.8 to 9.7 and
   10.1 degrees, and at code 27 (a = 15) from 6.8 to 5.8 degrees. The doubled bleed costs 1.6 mA
   of supply, and neither brings the AM-PM under 4 degrees at every corner, so neither was kept.
