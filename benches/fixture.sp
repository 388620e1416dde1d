* fixture.sp -- the bench fixtures that the specification and architecture name; included by decks.
* rfsrc: the 100 ohm differential port (50 ohm each side). Its open-circuit voltage Vs is
* v(sp) - v(sn); decks drive sp and sn with +/- Vs/2, so gain = |V(out_p) - V(out_n)| / (Vs/2).
.subckt rfsrc sp sn p n
rsp sp p 50
rsn sn n 50
.ends rfsrc
* nextstage: the next stage's input pair loading RFOUT (architecture, pins of the macro): each side
* AC coupled by 1 pF to the base of an npn13G2 (Nx = 4) of a pair with a 4 mA ideal tail and
* 100 ohm collector loads; bases biased by 5 kohm from an ideal 1.0 V.
* The loads return to an ideal 1.5 V of the fixture's own (the architecture leaves this open): on VCC
* each device saw Vce = 2.6 V, beyond the 1.6 V rule, and the pair latched to one side through
* self-heating (electrothermal loop gain about 1.3; docs/notes/fixture-thermal-latch.md). At 1.5 V,
* Vce is about 1.0 V and the loop gain about 0.5. Being the fixture's, this supply is not the macro's.
.subckt nextstage a b
cca a ba 1p
ccb b bb 1p
rba ba vb 5k
rbb bb vb 5k
vbias vb 0 1.0
vfix vfix 0 1.5
xqa ca ba t 0 npn13G2 Nx=4
xqb cb bb t 0 npn13G2 Nx=4
itail t 0 4m
rca vfix ca 100
rcb vfix cb 100
.ends nextstage
