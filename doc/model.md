# The behavioural model (not built yet)

The specification's rows rms_phase, rms_amplitude, step_min, step_max and model_gain (and their
mismatch twins rms_phase_mc, rms_amplitude_mc, step_min_mc, step_max_mc at ss_cold over ten
samples) are judged on a Verilog-A model compiled by OpenVAF, over the 128 phase states and the band.
None of it exists yet: every one of these rows is listed in `signoff/pending`, and so is the model
itself (key `model`). This page fixes what the model must be, so that it is built to it.

## What the model is

A command bench (`model`) that lists its blocks in `cell` and, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, simulates the transistors at the corner (and sample) it is given, fits the
model's parameters from those runs, runs the model over the states and frequencies, and prints
`rms_phase_deg`, `rms_amp_db`, `step_min_deg`, `step_max_deg`, `gain_err_db` and
`rms_phase_untrimmed_deg`. Its equations, per frequency f:

    V(p, a, f) = sI * H_I(f) * G_I(cI, f)  +  sQ * H_Q(f) * G_Q(cQ, f)

with (sI, sQ, cI, cQ) the encoder's outputs for (p, a), H_I and H_Q the all-pass network's two
paths into the loaded slices (QT at the trimmed code), and G_I, G_Q each slice's complex gain
against its own DAC code (GT at the trimmed code), keep-alive included.

## One sample, one session

A mismatch sample is a set of device values that ngspice draws in one session, in the order it
meets the devices. A separate vm_slice deck run with the same seed draws other values than the
slices inside vm_top do, and the same deck used for both slices, or run twice with one seed, gives
I and Q identical DAC errors. A model built that way would judge a sample with no I/Q mismatch, or
apply trim codes that the trim procedure found on another sample, and rms_phase_mc,
rms_amplitude_mc and step_*_mc could pass while the real sample fails. model_gain compares only the
reference state, where Q is idle, so it would not show it.

So, for each sample:
- the network's H_I and H_Q, both slices' separate code curves G_I(c) and G_Q(c) (64 codes each),
  and the trim codes all come from one vm_top session of that sample (the trim procedure's session,
  or one that repeats its codes after it), never from block decks of their own;
- the model is compared with the transistors of that same session at p = 0, 32 and 16 (the
  reference state, Q alone, both on), not at the reference state alone.
