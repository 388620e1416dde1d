# One state of the macro had an operating point that no stepping path reached

**Seen.** In the CI run of commit 8fde374 the model bench at ss_hot (extracted core in the macro)
stopped in its I code curve: the AC run at GT = 16, QT = 8 with SI high, CI = 8 and CQ = 63 ended
in "Transient op failed, timestep too small" after dynamic gmin stepping, true gmin stepping and
source stepping had all failed, some 4.5 minutes in. Runs outside CI on that run's deck gave the
rest: a fresh ngspice session with that state alone failed the same way, and so did a second try
with more gmin steps.

**Cause.** The sessions skip direct Newton (option noopiter) because every point of the macro needs
gmin stepping, and from the previous state's point alone this one is out of reach of every stepping
path. The extracted slice of that commit differs at DC from the one before only in the source area
of a dummy NMOS with all four terminals on VSS, so the circuit is unchanged and the miss is
numerical: the earlier netlist reached the same point by gmin stepping. With direct Newton turned on,
from the converged point of the state before (SI low, same codes), ngspice's Newton iterations and
then its dynamic gmin stepping reach it in 7 s, and the output agrees with the earlier netlist's to
eight digits (same runs outside CI).

**Fix.** trim/bench.py's AC runs (trim, model bench, sweep) keep the pins of the last state that
converged. When an operating point fails, the bench solves that state again, turns direct Newton on,
moves the pins and repeats the run, then turns it off. A point that only ngspice's transient reaches
counts as failed, because the end of a short transient need not be a DC solution. A state that
still fails, or a failure in the first state of a session, is an error as before.
tests/test_trim.py has a case for each.
