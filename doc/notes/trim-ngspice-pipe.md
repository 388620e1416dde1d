# The trim's ngspice session hung on a netlist error

**Seen.** The first standalone run of the trim procedure (python3 -m trim --corner ss_cold
--sample 1) never ended.

**Cause.** After a netlist error ngspice asks "Run Spice anyway? y/n" and takes the next commands
it is sent as answers, so the session waited for an output that never came. ngspice also holds its
output until its prompt unless its stdout is unbuffered.

**Fix.** trim/ngspice.py runs ngspice in pipe mode under `stdbuf -o0`, watches for that question
and for error lines, then stops ngspice and exits 1 with the message (a failed simulation is an
error, never a code). tests/test_trim.py has a case for the question and one for ngspice dying.
