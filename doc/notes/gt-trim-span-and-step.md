# GT: a span of 1.6 dB each way costs a mean step over 0.11 dB

**Seen.** Once the trim units had a diode of their own L (doc/notes/gt-trim-unit-ratio.md), the
unit was sized so that GT's span reaches 1.6 dB each way at every corner. The mean step was then
0.112 to 0.121 dB in the CI run of commit 18abf0a. In the CI run of commit 8b469af the span was
+1.64/-1.86 dB at ss_cold, up to +1.82/-2.00 dB, and the mean step 0.113 to 0.123 dB, against the
0.11 dB of the project's row gt_step.

**Cause.** The pairs' gain is compressive in current, so the span up is about 0.2 dB shorter than
the span down, and with 5 bits the step is the whole span over 31. A span of at least 1.6 dB up
at the corner where it is least leaves more than 3.4 dB in all at the others.

**Consequence.** The range decides whether a sample can be trimmed at all, so the span was kept.
The step sets a residual of about +/-0.06 dB inside the +/-0.25 dB of the iq_imbalance row, and
gt_step stayed pending.
