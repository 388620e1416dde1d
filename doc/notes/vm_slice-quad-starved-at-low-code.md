# vm_slice: the quad starved at low codes, so the slice's phase turned with its code

**Failure.** A transistor sweep of the 128 phase states gave a least adjacent step of 0.89 degrees
at ss_hot and 0.88 degrees on sample 1 at ss_cold after trim, always at p = 0 to 1 and 64 to 65,
where the Q slice runs at code 3. The slice sweep (benches/slice_sweep.sp) showed G(3) lagging
G(63) by 45 degrees at tt and 56 degrees at ss_hot.

**Cause.** At code 3 the slice carries about 0.2 mA, some 26 uA in each on quad device (19 uA at
ss_cold). The quad's fT then falls toward the carrier, and the common-base stage's phase at low
codes moves with corner. The encoder's table inverts the slice's gain at one corner only, so the
other corners kept the difference.

**Fix.** A 4 kohm rppd from each pair collector to VSS, 0.41 mA at 2.7 V and 0.57 mA at 3.3 V, so
each on quad device keeps at least 0.1 mA at every code. The lag at code 3 fell to 1.6 degrees at
tt and 12 degrees at ss_hot (slice sweep through the whole macro, wire loads in). The slice now
leads at mid codes instead, since the degenerated pair's lag grows with its current (3.7 degrees
at code 16, tt). The encoder's table, made at tt, takes that lead out with a Q sign bit near
p = 0. Its tt curve lies within 0.24 degrees RMS of the mean of the ss_hot and ff_cold curves over
codes 2 to 62.
