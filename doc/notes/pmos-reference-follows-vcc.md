# DAC references from VCC: the full scale followed VCC through the reference's sink

**Seen.** With the PMOS mirror moved from VDD12 to VCC (two PMOS diodes, then an npn diode, then the
nMOS sink that mirrors IREF), the I DAC's full scale at tt, code 63, GT = 31 moved from 4.33 to 4.90
mA between VCC 2.7 and 3.3 V, 12 % (probe deck, `signoff sim --schematic --at vdd=2.7,3.0,3.3`,
outside CI, on the work that became commit d5d0385). Over VDD12 it moved 0.74 %.

**Cause.** The npn diode left the sink's drain at VCC less two Vsg and a Vbe, 0.37 to 1.25 V over
the supply range. At L = 1 um the sink's output conductance turned that into the reference current.
A second fault showed at 3.3 V: the second cascodes, gated from the same node, saw 1.35 to 1.45 V
from source to drain at ff_cold and at 3.3 V, 85 C.

**Attempts.** 1. An nMOS cascode on the sink, gated from the VB_IN multiplier's base: 1.44 % over
VCC, because that base moves with VCC (VB_IN's feed is a resistor) and the cascode at L = 0.5 um
passes part of the 0.6 V on. The cascode's drain also reached 1.36 to 1.39 V at 3.3 V. 2. An npn
cascode below the two PMOS diodes, its emitter facing the sink, its base on a tap a fifth of the way
down the VB_IN multiplier's R1. The npn's Vce takes up VCC's range (0.46 V at ss_hot to 1.42 V at
ff_cold) and its emitter, which holds the sink's drain and the second cascodes' gates, stays put.

**Fix.** Attempt 2, with the second cascodes 3/8 as wide as the mirror devices so that VCC's range
splits between the two cascodes. The full scale at tt moves 0.92 % over VCC and 0.86 % over VDD12,
every PMOS terminal pair stays within 1.26 V at the corners and 1.28 V at 3.3 V, 85 C, and the npn's
forward base-collector bias is at most 0.27 V (ss_hot), inside the 0.4 V of hbt_vbc_forward
(headroom and rules benches, CI run of commit 81807d6, extracted core).
