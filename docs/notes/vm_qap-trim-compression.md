# vm_qap: the QT steps shrink with code, so the top of the range falls short

**Attempt.** A 4-bit binary cap_cmim bank from Q_P/Q_N to switched bottom plates, unit 16 fF and
then 19.5 fF a side, sized for 1.1 degrees a step at mid-code.

**Failure.** benches/qap.sp, ss_hot: steps from 1.2 degrees (code 0→1) down to 0.68 degrees
(14→15); from code 8 to 15 the phase moved only −5.7 degrees, against the ±8 degrees asked. Scaling
the unit to 25.6 fF gives −7.0 degrees at ss_hot (−8.0 at ss_cold, −9.3 at tt) but steps of 0.8 to
2.0 degrees.

**Cause.** The bank loads the Q shunt inductor: the shunt reactance and the branch's phase are not
linear in the added capacitance, and the phase change per femtofarad falls by about 2:1 from code 0
to code 15; the slow, hot corner (highest Ron, lowest VDD12) is the worst. Binary weights cannot
straighten a curve in total capacitance, and only seven steps lie above mid-code 8.

**Open.** Not fixed in the first cut. Candidates: put part of the bank where added capacitance
advances Q (across RQ) so that the two curvatures cancel; or centre the network's 90 degrees at
the code where the steps equal their mean; or a segmented MSB.
