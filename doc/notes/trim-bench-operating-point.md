# One state of the macro had an operating point that no stepping path reached

**Seen.** In the CI run of commit 8fde374 the model bench at ss_hot stopped in its I code curve:
the AC run at GT = 16, QT = 8 with SI high, CI = 8 and CQ = 63 ended in "Transient op failed,
timestep too small" after dynamic gmin stepping, true gmin stepping and source stepping had all
failed, some 4.5 minutes in. A fresh ngspice session with that state alone failed the same way.

**Cause.** The sessions skip direct Newton (option noopiter) because every point of the macro needs
gmin stepping from scratch, and from scratch this point is out of reach of every stepping path.
The extracted slice of that commit differs at DC from the one before only in the source area of a
dummy NMOS with all four terminals on VSS, so the circuit is unchanged and the miss is numerical:
the earlier netlist reached the same point by gmin stepping. Direct Newton from the converged point
of the state before (SI low, same codes) reaches it in 7 s, with the same output to eight digits as
the earlier netlist gave.

**Fix.** trim/bench.py's AC runs (trim, model bench, sweep) keep the pins of the last state that
converged. When an operating point fails, the bench solves that state again, turns direct Newton on,
moves the pins and repeats the run, then turns it off. A state that still fails, or a failure in
the first state of a session, is an error as before. tests/test_trim.py has a case for each.
