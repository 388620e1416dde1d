# Power-down: the PMOS feeds fade slowly after EN falls

**Seen.** In the wake bench, with the quad bleeds, sign drivers and followers cut, the supply
current takes 60 ns (tt), 67 ns (ss_cold) and 74 ns (ss_hot) after EN falls to get under 1 % of
its on value, against 50 ns; ff_cold makes it in 49.5 ns. At 50 ns VB_IN still stands at 1.2 V
and VB_LOW at 0.4 V at ss_hot (schematic slices, on the work of this change).

**Cause.** The detector cuts the reference in about 5 ns, but the mirrors' common gate pf, some
2.4 pF of PMOS gate, then rises only through the reference's own diode, whose current falls with
the square of its overdrive. The mirrors' currents fade as 1/(1 + t/tau)^2, with tau near 15 ns,
and VB_IN, the VCAS string and the pairs behind it follow.

**Attempts.**
1. EN's inverse, from an inverter on VDD12, kicks pf through 2.2 pF: sleep 40 ns at tt and 49 ns at
   ss_hot. But the same kick pulls pf down as EN rises, 35 ns before the detector releases the
   reference, and the mirrors then drove the DACs' second cascodes into their held-down outputs:
   xmci2 stood 2.13 V. Undone.
2. The same with 0.8 pF: sleep 52 ns at tt, 73 ns at ss_hot, 35 ns at ff_cold, and xmci2 still at
   2.09 V. Undone.
3. A switch on run in the VCAS string's sink, and tail pull-downs weakened to a microamp: sleep
   69 ns at tt, 86 ns at ss_hot, 56 ns at ff_cold, no change. Undone.

4. The kick driven from the detector instead, through two inverters on VDD12 from PD, 1.5 pF:
   sleep 31 ns at tt and 39 ns at ss_hot, but at wake the kick came while PD was still half up and
   VBN held down, and xmci2 stood 2.15 V. Undone.
5. Driven from the inverse of run, so the downward kick comes as the reference starts: sleep 32 ns
   at tt and 40 ns at ss_hot with 1.5 pF, xmci2 still at 1.88 V. With an npn diode in series, so
   only the upward kick passes, and 98 kohm to restore it: sleep 38 ns at tt but 52 ns at ss_hot,
   and the restoring current pulled pf down after wake, so the DACs were 5.5 % off at 150 ns.
   Undone. (Wake bench at tt and ss_hot, schematic slices, on the work of this change.)

**Status.** Open (sleep_time in `signoff/pending`). A kick on pf cuts the feeds within 40 ns, but
every form tried also stressed the DAC references' second cascodes at wake, more than the
1.32 V that the wake_lv_rule row already misses by; the faster cut is not worth the stress.
