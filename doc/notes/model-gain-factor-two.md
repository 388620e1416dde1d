# Model bench: the block model 6 dB high

**Seen.** The first model run at tt gave gain_err_db = +6.02 dB and a 6.01 dB gain difference at
p = 16 and 48, while the phase against the reference state agreed within 1 deg.

**Cause.** The trim's bench, which the macro session reuses, reads the output for a 1 V open-circuit
source, and `gain_db` divides by Vs/2. The model deck already scaled its output to Vs/2, so the
division was made twice.

**Fix.** The model deck returns the output for Vs = 1 V like the trim's bench, and the knots taken
from the macro's curves are scaled from Vs = 1 V to Vs/2 where they are divided by the chain.
tests/test_model.py runs a card through the Verilog-A model and checks that it gives the curves
back (a factor of 2 fails it). The next run at tt gave -0.008 dB.
