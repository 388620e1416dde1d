# Power-down: where the emitter shunts go

**Seen.** The first cut gave each emitter that power-down leaves high (cp, cn, dcp, dcn, RFOUT, the
sign drivers' cascode midpoints and qd2) a shunt of high-resistance poly to its own base rail. Two
faults followed. The specification builds the macro on npn13G2, sg13_lv MOS, cap_cmim and rppd
only, and rhigh is not among them. With the dummy cascodes' emitters tied to VCC through 18 kohm of
rppd instead, the rules bench at ff_cold found the dummy pair at 2.30 V of Vce at code 63 (1.86 V
at tt), against 1.6 V.

**Cause.** A shunt must carry far less than the least current of the device whose emitter it
holds. At code 63 the dummy pair carries only its keep-alive, 16 uA at tt, while 18 kohm from VCC
offered some 55 uA, so dcp rose until the shunt carried just the keep-alive, 0.3 V under VCC.

**Fix.** Every shunt is rppd. Those on cp and cn moved out of the drawn slice onto the bleed pins in
vm_bias (98 kohm to VCC, 15 uA of the 0.5 mA bleed); the sign drivers' midpoints, qd2 and RFOUT
take 98 kohm to their own rail. The dummy cascodes' emitters take 18 kohm to their own pair
collector (dcp to cp, dcn to cn), which sits within a Vbe difference of them in operation and goes
to VCC in power-down.
