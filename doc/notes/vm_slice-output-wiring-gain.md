# The drawn slice's output wiring detuned the load

**Seen.** With the extracted slice in both stages (a scratch copy of signoff/noon_vector.toml with
vm_slice's layout key, `signoff sim ... ac --corner tt`), the gain at 26 GHz of state 0 fell from
-0.44 dB on the schematic to -5.12 dB. Removing the extracted capacitors of one group of nets at a
time showed that those on OUT_P and OUT_N took all of it.

**Cause.** OUT_P and OUT_N ran as two 0.6 um Metal2 tracks 0.5 um apart along the whole quad row
(about 120 um), with 1 um Metal1 stubs from every collector: 11.5 fF between them and 9 fF to
ground on each, in each slice. The shared load is a tank of Q 1.2 tuned to an estimate of the
devices' capacitance, and both slices hang on it.

**Fix.** OUT_P runs on Metal5 over the quad row, with stubs of 0.7 um from the collectors, and OUT_N
on Metal5 3.8 um above it. Each slice now puts 11.7 fF (OUT_P) and 14.4 fF (OUT_N) on its outputs,
2.1 fF of it between them, and the gain at 26 GHz of state 0 is -2.01 dB at tt. The rest is
the load's to recover: its coil must be retuned to the extracted slices' capacitance.

**Then.** The load coil in vm_out went from 576 to 380 pH, chosen from scratch AC runs of state 0
over the band at the four corners with the extracted slices. The CI run of commit b42e67a gives a
least gain of the principal states of -3.59 dB at ss_hot and -0.57 dB at ff_cold (limit -8).
