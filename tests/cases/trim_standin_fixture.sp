* STAND-IN FOR TESTS ONLY: the bench fixtures without the kit's transistors, for the trim's tests.
* rfsrc as the real fixture (the 100 ohm differential port); nextstage as two resistors.
.subckt rfsrc sp sn p n
rsp sp p 50
rsn sn n 50
.ends rfsrc
.subckt nextstage a b
ra a 0 5k
rb b 0 5k
.ends nextstage
