* vm_out -- shared inductive load of both quads and the emitter-follower buffer (architecture,
* blocks, item 5; design review R2, R9).
* Load: ind_q12 from VCC, sized to resonate an estimated 65 fF on OUT (16 quad collectors of Nx=1
* and the follower's base, from the model's junction capacitances) at 26 GHz; the rppd in parallel
* with the coil's own 1.1 kohm loss sets R_L near 110 ohm, so the tank's Q is about 1.2. The whole
* macro's gain still rises 1.1-1.5 dB from 24 to 28 GHz at p = 0 (oppoint bench, four corners): the
* gain row takes the band's lowest point, and the RMS rows compare states at one frequency.
.subckt vm_out OUT_P OUT_N RFOUT_P RFOUT_N VCC VSS
xlp VCC OUT_P ind_q12 l=576p
xln VCC OUT_N ind_q12 l=576p
* 122 ohm: w = 4 um, l = 1.6 um of rppd (104 ohm at 260 ohm/sq, plus 2 x 8.75 ohm of heads)
xrlp VCC OUT_P VSS rppd w=4u l=1.6u
xrln VCC OUT_N VSS rppd w=4u l=1.6u
* followers: two Nx=1 instances a side, 1.5 mA each (fT about 320 GHz)
xqfpa VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfpb VCC OUT_P RFOUT_P VSS npn13G2 Nx=1
xqfna VCC OUT_N RFOUT_N VSS npn13G2 Nx=1
xqfnb VCC OUT_N RFOUT_N VSS npn13G2 Nx=1
* sinks: rppd, no device across the 1.7-2.4 V from RFOUT to VSS (no npn above 1.6 V, no lv MOS
* above 1.32 V); 710 ohm gives 2.9 mA at tt and 2.2 mA at ss_cold (RFOUT at 2.09 and 1.74 V), about
* three times an estimated 0.7 mA peak load current into the next stage at -12 dBm (R2)
xrep RFOUT_P VSS VSS rppd w=4u l=10.9u
xren RFOUT_N VSS VSS rppd w=4u l=10.9u
.ends vm_out
