# The b switches sat out of reach of every substrate tie

**Seen.** A check of each part of N+ Activ outside NWell against its distance to a substrate tie,
run outside CI on the GDS of commit 1a05098, found seven parts of the drawn slice farther than the
20 um of LU.b: the left end of each b switch (x = 53 um, in all six switch rows) and the right part
of bit 5's a switch. The kit's KLayout deck, which `signoff run` uses for DRC, passed the same
layout, because it flags an N+ shape only when no part of it lies within 20 um of a tie.

**Cause.** The switch rows had a single tie each, beside the driver rail at x = 73.6 um, and the DAC
array's ties end at x = 22.8 um. The 51 um between them holds both switches of a row, so the b
switch's left end was 20.6 um from the nearest tie, and the a switch of bit 5, 17 um long, reached
past 20 um from the array's ties.

**Fix.** Each switch row has a ptap1 between its a and b switches, above the devices at x = 51.6 um,
strapped on Metal1 to the VSS spine. The same measure with a 15 um reach, run once outside the tests
on the layout of commit 8fde374, finds no part out of reach. The substrate-tie test of `make test`
measures each part against 20 um, and its planted case removes these ties.
