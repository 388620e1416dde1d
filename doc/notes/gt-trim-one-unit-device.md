# GT: units of one device, and the pairs' conversion still moves by corner

**Seen.** Bit 4 carried 4.5 to 9 % more current a unit than bits 0 to 3, because its fingers were
4 um wide against the 0.5 um unit, so the steps at codes 7 to 8 and 15 to 16, where the trim
starts, were 2.3 times the mean.

**Fix.** Every bit, the fixed unit and the diode are now fingers of one 0.5 um x 3 um unit, fed
from the PMOS mirror on VCC. The largest step is 1.05 to 1.08 times the mean (row gt_step_even).

**Left.** What still moves is the pairs' gain for a dB of current: about 0.48 dB of I/Q gain a dB
of I/Q current at ss_cold, 0.52 at ss_hot, 0.53 at tt and 0.54 at ff_cold. These come from the
span of the gtrange bench in the CI run of commit d5d0385 over the current span, 3.43 to 3.49 dB,
estimated from the I DAC's full scale at GT = 0, 16 and 31 (oppoint bench, `signoff sim` at the
four corners outside CI on the same circuit) with the Q DAC taken to fall as the I DAC rises. Both
runs simulate the extracted core, whose spans are about 5 % wider than the schematic's.

With 34 diode units fed 50 uA the span up is 1.62 dB at ss_cold and 1.78 dB at ff_cold, and the
mean step 0.107 to 0.119 dB (gtrange bench, CI run of commit 81807d6,
extracted core). A mean step of at most 0.11 dB with at least 1.6 dB up at every corner needs the
span within 1.60 to 1.65 dB everywhere, a 3 % window against this 10 % spread. gt_step therefore
stays unmet after this third recorded attempt, with its best figure in signoff/pending.
