# The encoder's table lost phase to an amplitude bound at full amplitude

**Seen.** tools/gen_table.py on the synthetic code sweep (tests/cases/slice_sweep_synthetic.csv),
with every state's amplitude error held within 0.25 dB: the phase error reached 6.4 degrees near
p = 4 at a = 0.

**Cause.** At a = 0 the I code cannot exceed 63, and where a small code's phase leads full scale,
j G(cq) stands more than 90 degrees from G(63) and first shortens the sum: holding the amplitude
there costs the phase, which the phase rows are judged on (at full amplitude).

**Fix.** No amplitude bound at a = 0; a degree of phase weighs as much as 0.5 dB of amplitude in
the search. The bound (half an amplitude step) stays for a > 0, so the sixteen amplitudes stay
distinct and a = 15 lands in the job_attenuation window. For the committed table, made by
`make table` from the model card's code sweep at tt (commit 42a98bf), the generator predicts
0.181 deg RMS phase error at a = 0 (the header of rtl/vm_encoder_table.svh). The table of commit
a355603, made from the transistor-level code sweep at tt, predicted 0.230 deg.
