# Power-down: pc settles slowly at wake

**Seen.** 150 ns after EN rises, both DAC full scales are still 1.5 % (ss_hot) to 4.5 % (ss_cold)
above their on values (wake bench, CI run of commit 97bd4db), and 1.0 % above at 400 ns at tt (a
longer run outside CI). In a run at tt on the schematic slices the first cascodes' gate pc sat at
1.91 V at 150 ns against 1.64 V on.

**Cause.** In power-down the copy that sets pc keeps 0.8 uA of its 3.3 uA, so pc rests some 0.3 V
higher, where the mirror devices and the first cascodes share VCC. At wake pc follows two thirds of
ec's dip and recovery through xcpe and ends near its power-down level again, and the remaining
0.3 V must be slewed by 3.3 uA through the first cascodes' gates and the two capacitors, about
6 pF: 500 ns.

**Attempts.**
1. The whole 3.3 uA kept in power-down, so pc rests at its operating level: in power-down the
   mirror devices then stood 1.50 V (tt) to 1.57 V (ss_hot), and 150 ns after wake the DACs were
   still 2.8 to 7.6 % off. Undone.
2. The copy nine times as wide and as strong, with 7 uA kept in power-down and a diode npn in the
   power-down npn's collector: the DACs were 13 to 37 % off at 150 ns. Undone.

**Status.** Open (wake_time in `signoff/pending`).
