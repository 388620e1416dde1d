# The behavioural model

`model/vm_model.va` is a Verilog-A model of the whole macro, compiled by OpenVAF. It judges the
state-sweep rows of the specification (rms_phase, rms_amplitude, step_min, step_max and their
mismatch twins) over the 128 phase states and the band, and it stands in for the macro in the
encoder's logic bench. The model bench (`python3 -m model`, bench `model` in
`signoff/noon_vector.toml`) builds its parameters afresh at each corner and mismatch sample from
transistor-level runs of the macro's own blocks.

## Equations

With s normalised to 2*pi*26 GHz, the output for an open-circuit source voltage Vs is

    Vout/(Vs/2) = Z(s) P(s) [ sI GI(ci) MI(gt) HI(s, qt) + sQ GQ(cq) MQ(gt) HQ(s, qt) ]

| Term | What it is | Form |
|---|---|---|
| HI, HQ | the all-pass network's two paths into the loaded pairs | cubic over cubic in s; each numerator coefficient a cubic in qt - 8 |
| GI, GQ | each slice's gain at 26 GHz against its own DAC code, sign up | piecewise linear through 16 knots (codes 0, 1, 2, 3, 4, 6, 8, 12, 15, 16, 24, 31, 32, 40, 48, 63) |
| MI, MQ | the GT code's effect on each slice | 1 + m1 e + m2 e^2, complex, e = gt - 16 |
| sI, sQ | the signs | +1 for a sign bit 0 |
| P | the slices' own roll-off over the band | (b0 + b1 s)/(1 + a1 s) |
| Z | shared load and followers into the next stage | biquad, ohm |

A complex slice gain g acts on its path's voltage v as Re(g) v + Im(g) (dv/dt)/w0, which is exact
at 26 GHz. The knots at 31/32 and 15/16 keep the DAC's major carries, where mismatch shows. Every
filter is built from `ddt` and internal nodes held by unit conductances, because OpenVAF has no
Laplace operators. The code, trim and EN inputs are read as bits against V(vdd12)/2, so the
encoder can drive the model through d_cosim.

With EN low the output is the source's open-circuit voltage scaled by the power-down isolation,
Vout/(Vs/2) = 10^(-iso_db/20), in phase with the source and flat over the band. The filters run on
while EN is low, so the output is back at once when EN rises. The macro's own wake at RF is not
modelled. `make wake` measures it on the transistors.

## Where the parameters come from

At each corner the bench runs three kinds of simulation through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` (the drawn slice's extracted netlist, the other blocks' schematics):

1. **Blocks.** `model/harness.spice` splits vm_top at the slices' outputs, with vm_top's own wire
   loads (a test checks that the two halves add up to vm_top). The front half (network, both
   slices, bias) has each slice's outputs held at VCC through ammeters. It is swept at 8 QT codes
   (both slices at code 32), at the 16 knot codes and at GT 0 and 31, 23 to 29 GHz. The back half
   (load, followers, next stage) is driven by a differential current. These runs give HI, HQ, the
   block knots, P, MI, MQ and Z.
2. **The macro.** Three ngspice sessions of one vm_top deck run at once, beside the block runs.
   One runs the trim procedure and, at a corner, the states p = 0, 16 and 48 over the band at
   mid-scale. The other two take each slice's code curve at the 16 knots by sign difference (that
   slice's sign up less its sign down, the other slice held at full scale), at mid-scale trim.
   Because each session sources the same deck with the same seed, each draws the same mismatch
   sample. The reference state, run in all three, must agree within 0.01 dB and 0.06 deg, or the
   bench stops.
   The card's iso_db is not measured here: it is 110 dB, the least isolation of the pd_isolation
   row's mismatch samples at tt (111.4 dB) rounded down. On nominal devices the balanced macro has
   no differential path in power-down, and an operating point in power-down found no solution at
   ff_cold within 15 minutes.
3. **The model**, twice. The block model takes its knots from the block runs alone. The macro
   model takes its knots from the sessions' curves, divided by the fitted chain Z P H at 26 GHz,
   so that it gives those curves back at mid-scale. This holds each sample's DAC errors and
   its network's I/Q ratio. The macro model is swept over the 158 states of `sweep.figures`
   (128 phase states, and the amplitude states of p = 0 and 48), 24 to 28 GHz in 0.5 GHz steps,
   with the trim codes the trim session found and again at mid-scale.

The figures follow the specification's definitions: rms_phase_deg, rms_amp_db, step_min_deg,
step_max_deg and rms_phase_untrimmed_deg from the macro model, and gain_err_db (model_gain) from the
block model against the trim session's reference state at 24, 26 and 28 GHz. Because the block model
shares no run with the macro's sessions, that comparison tests how the blocks compose. The project rows
model_compare_gain and model_compare_phase compare the block model with the transistors at p = 16
and 48, the phase taken against the reference state (at most half a phase step apart). On a
mismatch sample the bench skips the block knots and the comparison, which the rows judge at the
corners only.

## Figures of one run

`python3 -m model --corner tt` (standalone, nominal models, extracted core, the encoder table of
that time) gave:

| Figure | Value |
|---|---|
| RMS phase error after trim, worst frequency | 0.87 deg (25 GHz) |
| RMS amplitude error after trim | 0.21 dB (28 GHz) |
| least and largest phase step at 26 GHz | 2.21 and 3.64 deg |
| RMS phase error with the trim at mid-scale | 1.40 deg |
| block model minus transistors, reference state | -0.008 dB |
| block model minus transistors, p = 16 and 48 | -0.03 dB, +0.98 deg |
| trim codes | GT 15, QT 9 |
| fit residuals, network I and Q paths | 0.05 and 0.27 deg |

`make sweep CORNER=tt SAMPLES=0` gave 0.74 deg RMS and steps of 2.17 to 3.65 deg on the
transistors alone (`doc/sweep.md`), with the encoder table of that time. The sign-off run's
figures at every corner and sample are in the README.

## Known limits

- Away from 26 GHz a code's own phase slope is the full-scale slope P, and Im(g) grows with
  frequency. The effect is largest at low codes, whose phase turns most with frequency.
- QT's and GT's effects come from the block runs. After trim, the model's imbalance at the trim
  codes differs from the trim's own by about 0.07 dB at tt (model_imbalance_db against
  trim_imbalance_db in the bench's output).
- The network is fitted with both slices at code 32. Its phase moves by under 0.7 deg with the
  code (row network_load_phase).

## Using the model

`make card` writes `model/vm_model_tt.mod`, the card of the model bench at tt. The encoder's table
(`make table`) and the logic bench use that card, and `make states` runs all 2048 control words
through it at 26 GHz, with the trim codes of the card's own run (GT 15, QT 9), and writes
`build/states/states.csv` and `doc/img/states_tt.png`.

`make states` on the card and table of commit 42a98bf gave, against the reference state and the
ideal 0.5 dB steps below the mean gain of a = 0:

| a | RMS phase error (deg) | worst (deg) | RMS amplitude error (dB) | worst (dB) |
|---|---|---|---|---|
| 0 | 0.70 | -1.52 | 0.201 | -0.535 |
| 5 | 0.86 | -1.92 | 0.151 | +0.362 |
| 10 | 1.07 | -2.35 | 0.171 | +0.361 |
| 15 | 1.18 | -2.79 | 0.167 | +0.378 |
| all 2048 | 0.92 | | 0.156 | |

The phase error grows with a because the table's amplitude states lean on low codes, whose phase
the slice turns most (AM-PM).
