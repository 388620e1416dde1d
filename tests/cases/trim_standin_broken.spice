* STAND-IN FOR TESTS ONLY: a vm_top whose operating point cannot be solved, for the trim's tests.
* A source inside holds VDD12 at 0 V against the bench's vdd12 supply: the matrix is singular and
* every analysis fails, as a broken circuit's would.
.subckt vm_top RFIN_P RFIN_N RFOUT_P RFOUT_N SI SQ CI5 CI4 CI3 CI2 CI1 CI0 CQ5 CQ4 CQ3 CQ2 CQ1
+ CQ0 QT3 QT2 QT1 QT0 GT4 GT3 GT2 GT1 GT0 EN IREF VCC VDD12 VSS
rterm rfin_p rfin_n 100
riref iref vss 10k
vshort vdd12 vss dc 0
rop rfout_p vss 100
ron rfout_n vss 100
.ends vm_top
