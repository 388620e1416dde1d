# The next-stage fixture latched through self-heating

**Seen.** The first AC code sweep of the I slice (benches/slice_sweep.sp, tt) gave a smooth G(code)
except at a scattered set of codes (13, 20, 26, 29, 37, 47, 48, 50, 53, 57, 58, 63), where the phase
fell by 8 degrees and the magnitude by 2 %. Code 13 gave another value when simulated alone than
inside the sweep. Dumping the operating points of codes 62 and 63 showed the difference outside the
macro: in the fixture's pair, one device carried the whole 4 mA tail at 30 C above ambient, the other
none (code 62); at code 63 they shared it at 16 C each.

**Cause.** The fixture's pair has an ideal tail and equal base voltages, so only the devices'
temperatures decide the split. With its 100 ohm loads on VCC each device saw Vce = 2.6 V; the
electrothermal loop gain of the differential mode, (dIc/dT) Vce Rth = 0.077/K x 2 mA x 2.6 V x
3.26 K/mW, is about 1.3, so the balanced state is unstable and which side wins depends on the
solver's history. The pair's input capacitance, which loads the followers, differs between the
two states, hence the phase step.

**Fix.** The fixture's loads return to an ideal 1.5 V of its own (the architecture gives the loads
but not their supply): Vce is about 1.0 V, within the 1.6 V rule of the npn13G2, and the loop gain
about 0.5. The supply is the fixture's and is not counted in the macro's supply current.
