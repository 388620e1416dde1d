* vm_out -- shared inductive load of both quads and the emitter-follower buffer (architecture,
* blocks, item 5; design review R2, R9).
* Load: ind_q12 from VCC resonates OUT's 65 fF (16 quad collectors of Nx=1, the follower's base,
* wiring) at 26 GHz; the rppd in parallel with the coil's own 1.1 kohm loss sets R_L = 105 ohm,
* so the tank's Q is about 1.1 and 24-28 GHz is flat within a fraction of a dB.
.subckt vm_out OUT_P OUT_N RFOUT_P RFOUT_N VCC VSS
xlp VCC OUT_P ind_q12 l=576p
xln VCC OUT_N ind_q12 l=576p
* 116 ohm: w = 4 um, l = 1.78 um of rppd (260 ohm/sq, plus its heads)
xrlp VCC OUT_P VSS rppd w=4u l=1.6u
xrln VCC OUT_N VSS rppd w=4u l=1.6u
* followers: two Nx=1 instances a side, 1.5 mA each (fT about 320 GHz)
xqfpa VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfpb VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfna VCC OUT_N RFOUT_N VSS npn13G2 Nx=1
xqfnb VCC OUT_N RFOUT_N VSS npn13G2 Nx=1
* sinks: rppd, no device across the 1.8-2.4 V from RFOUT to VSS (no npn above 1.6 V, no lv MOS
* above 1.32 V); 710 ohm gives 3.0 mA at tt, 2.4 mA at ss_cold (R2: twice the 0.7 mA peak load)
xrep RFOUT_P VSS VSS rppd w=4u l=10.9u
xren RFOUT_N VSS VSS rppd w=4u l=10.9u
.ends vm_out
