# The sign drivers' lower cascodes were saturated at 2.7 V

**Seen.** An operating point of the macro at the four corners, with the sign-driver nodes listed
(scratch run build/ports_helper/sd0, state p = 0 with the Q sign flipped): the lower cascode of
every sign driver (base on VB_IN) sat at Vce 0.41 V with Vbc +0.52 V at ss_cold, and at 0.21 V
with +0.65 V at ss_hot. Both sides were saturated, the keep-alive side as well as the steered one.
The rules bench held only the highest Vce, so no row saw it.

**Cause.** The lower cascode's Vce is VCAS - VB_IN whichever side is steered, because its collector
is the upper cascode's emitter (VCAS - Vbe) and its emitter is VB_IN - Vbe. VCAS follows VCC down
(2.18 V at ss_cold, 1.92 V at ss_hot), while VB_IN stays near 1.75 V.

**Fix.** The lower cascodes take their base from a rail of their own, vb_low: the VB_IN multiplier
scaled by 0.58 (one more npn13G2, 25 uA of PTAT pull and its feed from VCC), so the steering
drains sit at 0.40 to 0.47 V at every corner instead of about 0.85 V. The two cascodes now share
the room from the steered load down to the steering pair. The rules bench prints the
base-collector bias of every npn13G2 meant to be forward-active, and the project's row
hbt_vbc_forward holds it at 0.4 V. With the fix the worst is +0.18 V, on the steered lower cascode
at ss_hot, and the highest Vce is 1.46 V at ff_cold (rules bench, run build/ports_helper/final1).
The sign swing is 0.36 V (ff_cold) to 0.59 V (ss_hot) and the on level stays with VQON (oppoint
bench, run build/ports_helper/oppoint_corners).
