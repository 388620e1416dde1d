* lumped.spice -- elements the kit has no model for.
* The kit has no inductor model (kit notes, IHP SG13G2), so every inductor of noon-vector is ind_q12:
* an ideal L with the series resistance that gives Q = 12 at 26 GHz, R = 2*pi*26e9*L/12.
* A series R makes Q rise with frequency (Q = 11.1 at 24 GHz, 12.9 at 28 GHz), as an on-chip spiral's
* does below its self-resonance. These inductors sit outside the drawn core.
.subckt ind_q12 a b l=100p
l1 a m {l}
r1 m b {2*3.14159265*26e9*l/12}
.ends ind_q12
