# The I/Q full-scale trim (GT) drifted with the corner

**Seen.** The gtrange bench (the I/Q gain at GT = 0, 16 and 31, 26 GHz), run by `signoff sim` at
each corner on the first cut of vm_bias before commit a355603, gave a gain span of -1.84/+1.67 dB
at tt, -2.35/+2.09 at ss_cold and -1.70/+1.54 at ff_cold. Its step (0.104 to 0.143 dB) and its
span could not both meet the aims of at least +/-1.6 dB and at most 0.11 dB a step at every
corner. A scratch run of the I DAC's full-scale current at GT = 0, 16 and 31 (its deck is not in
the repository) showed the cause upstream of the pairs: the current span was 3.37 dB at tt,
4.27 dB at ss_cold and 3.19 dB at ff_cold, against 3.0 dB by design. The pairs' own sensitivity
was steady: 0.52 dB of I/Q gain a dB of path current at every corner.

**Cause.** The trim units (W = 0.5 um, L = 3 um) were mirrored straight from the IREF diode
(L = 1 um). A long, narrow device and a short, wide one do not keep their current ratio over
process and temperature, so u : I_base moved by 40 % between corners.

**Fix.** A diode of the trim units' own L (vm_bias: xmtd, 9.4 um / 3 um) fed from the PMOS mirror,
which the units mirror; the span then held within 5 % over the corners. A fixed unit on the I
reference centres mid-scale (GT = 16 balanced). u was then sized so that the span reaches 1.6 dB
each way at every corner: +1.63/-1.85 dB at ss_cold, up to +1.78/-1.97 at tt (the CI run of
commit 18abf0a).
