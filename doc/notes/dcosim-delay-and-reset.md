# The encoder in d_cosim: a 1 ns default delay, and a reset Icarus never saw

**Seen.** In the logic smoke deck (the encoder through d_cosim, no analog circuit), the codes on the
pins lagged each 1.2 ns window by about one window, and the outputs stayed unknown until the
first LOAD.

**Cause.** d_cosim, like XSPICE's bridges, defaults to a 1 ns delay, so every such delay must be
set in the deck. And with RST_N low from t = 0, Icarus sees no falling edge, so the asynchronous
reset never fires.

**Fix.** `delay=1p` on the d_cosim model and 1 ps bridge delays with 20 ps ramps
(benches/job_logic.sp); RST_N starts high, falls at 0.05 ns and rises at 0.15 ns, so the reset is
an edge. The job bench prints the codes it reads on the pins in each window: in the CI run of
commit 18abf0a they are the encoder's codes for each state at every corner.
