* fixture: source port and next stage
* 100 ohm differential port, 50 ohm a side; decks drive sp and sn with +/- Vs/2
.subckt rfsrc sp sn p n
rsp sp p 50
rsn sn n 50
.ends rfsrc

* next stage's pair on RFOUT
* Each side 1 pF to the base of an npn13G2 (Nx = 4), 4 mA ideal tail, 100 ohm loads, bases from an
* ideal 1.0 V through 5 kohm. The loads return to a 1.5 V supply of the fixture's own: on VCC each
* device saw Vce 2.6 V, beyond the 1.6 V rule, and the pair latched to one side through
* self-heating (electrothermal loop gain about 1.3). At 1.5 V, Vce is about 1.0 V and the loop gain
* about 0.5.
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
