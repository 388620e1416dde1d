# vm_qap: the QT steps shrank with code, so the top of the range fell short

**Attempt.** A 4-bit binary cap_cmim bank from Q_P/Q_N to switched bottom plates, unit 16 fF and
then 19.5 fF a side, sized for 1.1 degrees a step at mid-code.

**Failure.** benches/qap.sp, ss_hot: steps from 1.2 degrees (code 0 to 1) down to 0.68 degrees
(14 to 15). From code 8 to 15 the phase moved only -5.7 degrees, against the 8 degrees each way
that the trim needs. Scaling the unit to 25.6 fF gave -7.0 degrees at ss_hot (-8.0 at ss_cold,
-9.3 at tt) with steps of 0.8 to 2.0 degrees. Since a trimmed sample must not end on code 0 or 15,
the range that counts runs from code 8 to codes 1 and 14, and at ss_hot that was only -6.2 degrees.

**Cause.** The bank loads the Q shunt inductor, so the shunt's reactance and the branch's phase
are not linear in the added capacitance. The phase change per femtofarad fell by about 2:1 from
code 0 to code 15, worst at the slow, hot corner. Larger units and a retuned LQ did not help:
at 1.5 and 2 times the unit, codes 8 to 14 still gave -6.1 to -7.5 degrees at ss_hot, because the
compression grew with the capacitance.

**Fix.** A second bank across I_P/I_N, switched by the complement of each QT bit (inverters on
VDD12). Capacitance on the I shunt adds I lag, so each code step turns quadrature the same way on
both branches, and the I bank's steps grow with code where the Q bank's shrink. The units are
16.6 fF (Q) and 8.4 fF (I) a side, and LQ went from 108.7 to 124 pH to recentre quadrature at code
8. benches/qap.sp then gave steps of 1.3 to 2.3 degrees and at least +12.5 and -9.0 degrees from
code 8 to codes 1 and 14 at the four corners. On the whole macro with the drawn core (benches/qtrange.sp,
rows qt_span_code1 and qt_span_code14, CI run of commit b42e67a) the spans are +11.2 and -8.19
degrees at ss_hot, the tightest corner.
