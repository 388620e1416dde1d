# The encoder's table counted the Q slice's code-0 vector twice

**Seen.** With the drawn core in both stages, `make sweep` at tt and ss_cold found every axis state
(p = 0, 32, 64 and 96) about 0.5 dB stronger than its neighbours, and the step into it negative:
-0.38 deg at p = 63 at tt, -0.60 deg at p = 31 at ss_cold, against the specification's 1.0 deg.

**Cause.** The slice sweep that feeds the table runs through the whole macro, the Q slice held at
code 0. The Q slice's keep-alive and its input's feedthrough still reach the output, so every
point of the sweep holds that vector, about 4 % of full scale. The generator took each point as
one slice's gain, so every state it predicted carried an extra vector of that size. The drawn
core's wiring turned that vector by about 30 degrees against the schematic's, which made the
error show.

**Fix.** tools/gen_table.py takes the Q slice's share out first: with the Q path taken as j
times the I path, as the trim makes it, the Q slice adds j times the I slice's code-0 gain, which
is the sweep's code-0 point over (1 + j). With the table regenerated, `make sweep` on the drawn
core gives least steps of 2.1 to 2.2 deg at tt, ss_cold and ff_cold (doc/sweep.md), and the job
bench's attenuation of a = 15 is 7.2 to 7.9 dB over the corners.
