* vm_out: shared load and emitter followers
.subckt vm_out OUT_P OUT_N RFOUT_P RFOUT_N VCC VSS

* load
* 380 pH resonates about 96 fF on OUT near 26 GHz: both extracted slices' quad collectors and
* output wiring, the wire to the load and the followers' bases. The drawn slices' outputs added
* some 26 fF a side each to the schematic's estimate, which had asked for 576 pH.
xlp VCC OUT_P ind_q12 l=380p
xln VCC OUT_N ind_q12 l=380p
* 122 ohm (4/1.6 um of rppd): with the coil's own 740 ohm loss, R_L near 105 ohm and a tank Q
* of about 1.7
xrlp VCC OUT_P VSS rppd w=4u l=1.6u
xrln VCC OUT_N VSS rppd w=4u l=1.6u

* followers
* two Nx=1 instances a side at 1.5 mA each, fT about 320 GHz
xqfpa VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfpb VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfna VCC OUT_N RFOUT_N VSS npn13G2 Nx=1
xqfnb VCC OUT_N RFOUT_N VSS npn13G2 Nx=1

* follower sinks
* rppd, since RFOUT sits 1.7 to 2.4 V above VSS (no npn above 1.6 V, no lv MOS above 1.32 V).
* 710 ohm gives 2.9 mA at tt and 2.2 mA at ss_cold, about three times the 0.7 mA peak that the
* next stage draws at -12 dBm.
xrep RFOUT_P VSS VSS rppd w=4u l=10.9u
xren RFOUT_N VSS VSS rppd w=4u l=10.9u
.ends vm_out
