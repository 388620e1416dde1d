# VDD12 ramp: the first cascodes stand too much while the reference starts

**Seen.** While VDD12 rises with EN tied to it, the reference starts at 0.7 to 0.8 V of VDD12. For
some tens of nanoseconds the start-up npn holds ec at VBC less a Vbe, 0.35 to 0.55 V, VB_IN is
still charging, and the first cascodes of the PMOS stacks stand far more than 1.32 V.

**Attempts.** 1. pc with nothing but its 3 uA copy: the coupling of the stacks' sources lifted it
to 3.04 V, and the VB_IN feed's first cascode stood 2.64 V at tt and 3.3 V (rules deck, outside
CI). 2. pc held to VCC by 1.35 pF, and the enable detector's pull-down made weaker so it trips
about 0.1 V later: 2.12 V at tt and 3.3 V. 3. pc also coupled to ec by 2.7 pF, so it follows two
thirds of ec's fall: 1.32 V at tt and 2.7 V, 1.49 V at tt and 3.3 V, and at 3.3 V 1.73 V at
ff_cold and 1.42 V at ss_hot (supplies bench, outside CI, on the work of commit 46339d8).
4. VBC's decoupling four times as large (36 um square): the detector's second inverter, which
stands VBC, no longer sets the 2.7 V figure at ss_cold as much, 1.37 V down to 1.34 V, while at
3.3 V the VB_IN feed's first cascode still stands 1.41 V at ss_cold and 1.46 V at tt, and at tt
and 2.7 V a VDD12-level gate of the network's trim sits 10 uV over 1.32 V at the ramp's top
(supplies bench, outside CI, on the work that followed commit 94f8858).

**Cause.** During start-up the second cascodes' gate ec is set by the start-up npn, far below both
its operating level (0.75 V) and its PD level (a third of VCC), while pc stays near VCC less
1.1 V. The fix needs ec, or a gate of its own for the second cascodes, held above about 0.65 V at
3.3 V until VB_IN and its tap have come up. It is open (ramp_lv_rule_2v7 and ramp_lv_rule_3v3 in
signoff/pending).
