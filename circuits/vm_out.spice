* vm_out: shared load and emitter followers
.subckt vm_out OUT_P OUT_N RFOUT_P RFOUT_N VBL VCC VSS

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
* Two npn a side, base on VBL (the bias's VB_LOW), so each is cut in PD with its base on VSS and,
* off, stands at most VCC within vbc_max. VBL less a Vbe, 0.40 to 0.47 V, over 150 ohm: about
* 2.9 mA a side at any VCC, three times the 0.7 mA peak that the next stage draws at -12 dBm.
* 200 ohm from RFOUT keeps the collectors above VBL and their Vce under 1.5 V at 3.3 V.
xrep RFOUT_P fsp VSS rppd w=4u l=2.8u
xren RFOUT_N fsn VSS rppd w=4u l=2.8u
xqspa fsp VBL esp VSS npn13G2 Nx=1 selft=0
xqspb fsp VBL esp VSS npn13G2 Nx=1 selft=0
xqsna fsn VBL esn VSS npn13G2 Nx=1 selft=0
xqsnb fsn VBL esn VSS npn13G2 Nx=1 selft=0
xresp esp VSS VSS rppd w=4u l=1.6u
xresn esn VSS VSS rppd w=4u l=1.6u

* emitter shunts
* RFOUT to OUT: in PD no current reaches RFOUT, so it sits on OUT at VCC with the followers'
* junctions at zero, and when VCC falls it follows within 100 ns (1 pF of the next stage). 98 kohm
* takes 9 uA in operation.
xrsp RFOUT_P OUT_P VSS rppd w=0.5u l=192u
xrsn RFOUT_N OUT_N VSS rppd w=0.5u l=192u
.ends vm_out
