* lumped: coil model
* The kit has no inductor model. ind_q12 is an ideal L with the series R that gives Q = 12 at
* 26 GHz. A series R makes Q rise with frequency (11.1 at 24 GHz, 12.9 at 28 GHz), as a spiral's
* does below its self-resonance.
.subckt ind_q12 a b l=100p
l1 a m {l}
r1 m b {2*3.14159265*26e9*l/12}
.ends ind_q12
