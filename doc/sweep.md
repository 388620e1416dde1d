# Transistor-level state sweep

`make sweep` runs the whole modulator as transistors through every phase state at full amplitude
and the 16 amplitude states of p = 0 and p = 48, AC from 24 to 28 GHz in 0.5 GHz steps. Each
sample is swept twice: before trim, with the trim pins at mid-scale (GT 16, QT 8), and after trim,
at the codes that the trim procedure picks for that sample. The deck is the trim procedure's own
(vm_top between the 100 ohm source and the next stage's pair, every logic and trim pin on its own
source), and one ngspice session serves the sweep before trim, the trim and the sweep after it, so
the mismatch drawn when the deck is sourced holds for all three. The state codes come from an
Icarus run of the encoder.

This is a recorded make target, not a sign-off row. The model's rows (RMS phase and amplitude
error, phase steps) will be judged against what it shows.

## Running it

```
make sweep CORNER=ss_cold SAMPLES=10 JOBS=2
python3 -m sweep --corner ss_cold --samples 10 --jobs 2
```

| variable | default | meaning |
|---|---|---|
| `CORNER` | `ss_cold` | a corner of the limits file: `tt`, `ss_cold`, `ss_hot`, `ff_cold` |
| `SAMPLES` | `10` | `0` runs the corner's nominal models (the plain library sections, no mismatch); N runs mismatch samples 1 to N |
| `JOBS` | `4` | samples run at once, each in its own process with one ngspice thread |

Sample N draws the same devices as sample N of the sign-off run, because its header is the one
the trim procedure writes in its standalone mode (`make trim SAMPLE=N`). A sample takes about
160 AC runs of nine points before trim, as many after, and about 20 single-point runs for
the trim. At about 1.5 s an AC run on one core, that is 5 to 9 minutes, or about 5 minutes when the
trim keeps the mid-scale codes (the sweep after trim is then the one before it). On a loaded
machine it can take twice as long.

At the start the netlists in `circuits/` and the fixture are read once and copied into each
run's folder, so every sample of one run simulates the same circuit even while the sources change.
The run prints the commit, the files that differ from it, and a digest of the netlists and codes,
so that you can tell two runs of the same circuit from two runs of different ones.

### The extracted slice

The sweep simulates the drawn core, as the sign-off run does: `make sweep` first runs `make
extracted`, which draws the core and writes its extracted netlist to `build/extracted/`, and the
sweep takes that netlist in place of `circuits/vm_slice.spice` (it says so as it starts, and
refuses a netlist older than the schematic). `--schematic` simulates every block's schematic
instead, and `--netlist` names other cell netlists, such as the `cells.spice` of a sign-off run
folder. The extracted netlist holds capacitance only, so it serves every corner. An AC run with the
extracted core takes two to three times as long as one with the schematic.

## What it prints

Each sample prints a block when it ends:

- the trim codes, the rounds, and whether the trim converged, stopped with its codes still
  moving, or failed (a code at either end of its range);
- the I/Q imbalance and quadrature error at 26 GHz before and after trim, as the trim measured
  them;
- the RMS phase and amplitude error at each of the nine frequencies, before and after trim, and
  the worst of each with its frequency;
- the least and largest phase step at 26 GHz, each with the p it starts from;
- the AM-PM of p = 0 and p = 48, the amplitude state of largest magnitude with its sign.

At the end a table over the samples gives, for each, the trim codes, the worst-frequency RMS phase
before and after trim, the RMS amplitude after trim, the least and largest step and the two AM-PM
figures after trim, and its minutes. With more than one sample, a last row gives the worst of each
column and the sample it came from.

The figures follow the specification's definitions (section 4). Phase steps include the step from
p = 127 to p = 0, and every angle is wrapped to +/-180 deg. AM-PM is the phase of each amplitude
state against a = 0 of the same p, at 26 GHz.

## Files

Everything goes under `build/sweep/CORNER/`, or `OUT/CORNER/` with `--out OUT`.

| file | contents |
|---|---|
| `nominal/` or `sample_N/` | one folder a run: `header.spice`, `sweep.sp`, `job.json` (title and codes), `netlist/` (the netlists and fixture it simulates) |
| `.../states.csv` | every state's gain (dB) and phase (deg), and the output's real and imaginary parts, at each frequency, before and after trim, with the trim codes |
| `.../report.txt` | the printed block |
| `.../figures.json` | the figures that the summary reads |
| `.../sweep.log` | the ngspice session |
| `summary.md`, `summary.csv` | the table over the samples, with the commit and digest |

## Failures

A failed simulation, a value that ngspice did not print, or a point at another frequency than the
one asked for stops that sample, and the run exits non-zero, naming the sample and its log. The
sweep also checks that the sample held: its own p = 0 and p = 32 at 26 GHz must give the imbalance
and quadrature error that the trim measured at the same codes, within 0.01 dB and 0.1 deg. A trim
that fails is a result, not an error. The sample is still swept at the codes where the trim
stopped, and the table marks it `failed`.

## Results

These runs simulate the circuit of commit e0f79d6 (the blocks' netlists are equal to its
files), with the drawn core from `make extracted` in both stages, and the encoder table generated
at tt from the slice sweep on the drawn core. Each was started at 03:17 to 03:52 UTC on 2026-12-20
on a machine that was also running other simulations, so the minutes are long.

| run | command |
|---|---|
| I | `python3 -m sweep --corner CORNER --samples 0 --jobs 1 --out build/sweep_nominal`, for each corner |
| J | `make sweep CORNER=ss_cold SAMPLES=10 JOBS=5` |

Nominal models at each corner (run I), after trim unless marked:

| corner | GT | QT | trim | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude after (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 9 | codes still moving after 3 rounds | 1.45 | 0.74 | 0.226 | 2.17 (p 25) | 3.65 (p 122) | -0.81 | -0.52 | 29.9 |
| ss_cold | 11 | 9 | converged | 2.25 | 1.50 | 0.344 | 2.23 (p 25) | 3.81 (p 122) | -3.38 | -3.07 | 31.0 |
| ss_hot | 12 | 9 | converged | 2.77 | 2.13 | 0.399 | 1.27 (p 31) | 3.81 (p 122) | -6.65 | -5.40 | 64.6 |
| ff_cold | 18 | 9 | converged | 1.81 | 1.41 | 0.268 | 2.08 (p 89) | 3.93 (p 95) | +5.20 | +5.14 | 28.1 |

Every figure meets the specification's limits (RMS phase 3 deg, RMS amplitude 1 dB, steps 1.0 to
4.6 deg) at every corner. Against the tighter targets of the design review (steps 1.1 to 4.5 deg,
RMS phase at most 2 deg after trim, AM-PM at most 4 deg), the steps are met, RMS phase is met but
at ss_hot (2.13 deg, at 28 GHz), and AM-PM is met at tt and ss_cold only: -6.65 deg at ss_hot and
+5.20 deg at ff_cold, both at a = 15. The slice's phase at low codes still moves with corner
(doc/notes/vm_slice-quad-starved-at-low-code.md). All RMS figures are worst at a band edge.

Ten mismatch samples at ss_cold (run J, commit 4c9d1c1, 55.6 minutes of wall time), after trim:

| sample | GT | QT | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude after (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 10 | 8 | 2.70 | 1.69 | 0.375 | 2.18 (p 104) | 3.72 (p 58) | -2.90 | -2.60 |
| 2 | 11 | 9 | 2.35 | 1.44 | 0.359 | 2.05 (p 31) | 3.84 (p 122) | -3.46 | -3.43 |
| 3 | 13 | 8 | 2.13 | 1.57 | 0.366 | 2.20 (p 42) | 3.65 (p 122) | -3.30 | -2.28 |
| 4 | 14 | 8 | 1.97 | 1.59 | 0.370 | 2.15 (p 106) | 3.75 (p 90) | -3.33 | -1.95 |
| 5 | 14 | 8 | 2.04 | 1.59 | 0.356 | 2.18 (p 25) | 3.90 (p 90) | -3.40 | -1.92 |
| 6 | 8 | 9 | 3.25 | 1.90 | 0.410 | 1.99 (p 106) | 3.76 (p 122) | -3.63 | -4.16 |
| 7 | 11 | 9 | 2.41 | 1.55 | 0.366 | 2.07 (p 31) | 3.75 (p 122) | -3.54 | -3.01 |
| 8 | 10 | 8 | 2.74 | 1.70 | 0.383 | 1.97 (p 31) | 3.94 (p 122) | -3.41 | -3.37 |
| 9 | 16 | 8 | 1.44 | 1.44 | 0.352 | 2.21 (p 31) | 3.75 (p 90) | -3.48 | -2.13 |
| 10 | 12 | 9 | 2.23 | 1.38 | 0.354 | 2.12 (p 31) | 3.71 (p 122) | -3.41 | -3.16 |
| worst | | | 3.25 (6) | 1.90 (6) | 0.410 (6) | 1.97 (8) | 3.94 (8) | -3.63 (6) | -4.16 (6) |

Every trim converged with its codes inside their ranges. On every sample the RMS phase after trim
is under 2 deg and every step lies in 1.97 to 3.94 deg. The AM-PM of sample 6 at p = 48,
-4.16 deg, is just over the 4 deg target.

## Earlier runs

These runs were made while the circuit was still being changed (the slice's bleed resistors, the
encoder's table, the quadrature trim bank, wire loads in vm_top). Each run names the tree it used.

| run | command | finished (UTC) | circuit |
|---|---|---|---|
| A | `make sweep CORNER=tt SAMPLES=0 JOBS=1` | 2026-12-20 01:13 | working tree after commit 7446ac1, vm_slice with its bleed resistors, the first encoder table |
| B | `make sweep CORNER=ss_cold SAMPLES=0 JOBS=1` | 2026-12-20 01:20 | as A, with vm_bias and vm_top changed |
| C | `make sweep CORNER=ss_hot SAMPLES=0 JOBS=1` | 2026-12-20 01:32 | as B, with vm_qap changed (netlists 52d3edbad448) |
| D | `make sweep CORNER=ff_cold SAMPLES=0 JOBS=1` | 2026-12-20 01:30 | netlists 0460576f1b9b, the first encoder table |
| E | `make sweep CORNER=ss_cold SAMPLES=10 JOBS=2` | 2026-12-20 02:13 | netlists 0460576f1b9b, the encoder table regenerated with a Q sign bit |

All five simulate the schematic slice. Runs A to D use the first encoder table, which was made
for the slice without its bleed resistors. The largest steps of 5.6 to 6.8 deg at the quadrant
boundaries and the AM-PM of +6 to +16 deg belong to that table.

Nominal models at each corner, after trim unless marked:

| run | corner | GT | QT | trim | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 16 | 8 | converged | 1.66 | 1.66 | 0.283 | 1.39 (p 93) | 6.15 (p 31) | +11.09 | +8.02 | 4.8 |
| B | ss_cold | 14 | 7 | codes still moving after 3 rounds | 2.84 | 1.81 | 0.240 | 1.47 (p 93) | 6.41 (p 63) | +8.24 | +5.14 | 8.9 |
| C | ss_hot | 14 | 9 | converged | 1.83 | 1.78 | 0.213 | 1.40 (p 93) | 5.65 (p 63) | +6.32 | +3.98 | 15.5 |
| D | ff_cold | 20 | 9 | converged | 2.46 | 2.19 | 0.442 | 1.35 (p 61) | 6.39 (p 31) | +15.53 | +11.65 | 8.9 |

Ten mismatch samples at ss_cold (run E), after trim:

| sample | GT | QT | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | 8 | 2.00 | 2.00 | 0.264 | 1.17 (p 95) | 3.56 (p 55) | -2.17 | -4.49 | 5.7 |
| 2 | 13 | 8 | 2.79 | 2.21 | 0.287 | 1.27 (p 95) | 3.45 (p 87) | -2.27 | -5.50 | 10.4 |
| 3 | 16 | 8 | 1.81 | 1.81 | 0.258 | 1.12 (p 63) | 3.49 (p 87) | -1.86 | -4.65 | 4.9 |
| 4 | 17 | 8 | 1.53 | 1.66 | 0.237 | 1.09 (p 127) | 3.44 (p 125) | -1.55 | -4.35 | 10.0 |
| 5 | 14 | 9 | 2.74 | 1.77 | 0.256 | 1.11 (p 63) | 3.57 (p 23) | -2.08 | -5.84 | 10.1 |
| 6 | 17 | 8 | 1.95 | 2.06 | 0.281 | 1.14 (p 127) | 3.52 (p 87) | -2.03 | -4.71 | 8.9 |
| 7 | 16 | 8 | 2.05 | 2.05 | 0.272 | 1.22 (p 95) | 3.39 (p 119) | -2.00 | -4.74 | 3.9 |
| 8 | 13 | 8 | 2.71 | 2.14 | 0.267 | 1.21 (p 63) | 3.46 (p 61) | -1.84 | -4.61 | 10.8 |
| 9 | 16 | 8 | 2.10 | 2.10 | 0.270 | 1.17 (p 63) | 3.37 (p 87) | -2.00 | -4.44 | 5.7 |
| 10 | 16 | 8 | 1.92 | 1.92 | 0.252 | 1.14 (p 63) | 3.46 (p 61) | -1.72 | -4.74 | 5.3 |
| worst | | | 2.79 (2) | 2.21 (2) | 0.287 (2) | 1.09 (4) | 3.57 (5) | -2.27 (2) | -5.84 (5) | 40.4 wall |

Every trim of run E converged with its codes inside their ranges. The worst RMS phase error after
trim is 2.21 deg (sample 2, at 28 GHz), inside the specification's 3 deg and over its 2 deg stretch
row. The least step is 1.09 deg (sample 4, p 127 to 0), inside 1.0 deg. Every RMS phase figure is
worst at 28 GHz. Note that the trim, which sets the imbalance and quadrature of p = 0 and p = 32 at
26 GHz, raises the RMS phase error of samples 4 and 6 by about 0.1 deg.

### Earlier runs with the extracted slice

| run | command | finished (UTC) | circuit |
|---|---|---|---|
| F | `python3 -m sweep --corner tt --samples 0 --jobs 1 --netlist cells.spice --out build/sweep/extracted` | 2026-12-20 02:38 | working tree after commit e099721 with vm_bias changed, the extracted vm_slice from `signoff sim` of the trim bench at tt (netlists and codes 42a0c6917499) |
| G | the same with `--corner ss_cold` | 2026-12-20 02:39 | as F |
| H | the same with `--corner ff_cold` | 2026-12-20 03:02 | working tree after commit b1e0a8c, the encoder table regenerated on the extracted core (netlists and codes 65dbeb25ddeb) |

| run | corner | GT | QT | trim | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| F | tt | 15 | 9 | codes still moving after 3 rounds | 2.87 | 2.36 | 0.379 | -0.38 (p 63) | 3.62 (p 117) | -4.16 | -9.46 | 22.1 |
| G | ss_cold | 11 | 9 | converged | 3.51 | 2.78 | 0.507 | -0.60 (p 31) | 3.82 (p 120) | -7.21 | -12.27 | 23.0 |
| H | ff_cold | 18 | 9 | converged | 2.99 | 2.38 | 0.258 | 0.34 (p 63) | 4.21 (p 35) | +5.31 | +6.19 | 22.0 |

With the extracted slice and the encoder table made before it, the phase is no longer monotonic.
Every state on an axis (p = 0, 32, 64 and 96, one slice at code 63 and the other at 0) is about
0.55 dB stronger than its neighbours, and the step into it is -0.1 to -0.6 deg (run F at 26 GHz:
p 31 at 176.95 deg and -1.20 dB, p 32 at 176.67 deg and -0.66 dB). With the table regenerated on
the extracted core (run H) the steps into the axis states stay positive but small, 0.34 deg at
ff_cold, against the specification's 1.0 deg.

The same run at ss_hot was stopped after 35 minutes, during the sweep after trim (its trim had
picked GT 12, QT 9 in three rounds), so it has no figures. Its operating points started dynamic
gmin stepping, which made each AC run several times slower than at the other corners.

### With the encoder table from the model

Run K simulates the circuit of commit 42a98bf, whose blocks equal those of runs I and J. Only the
encoder table differs: `make table` now inverts the I slice's curve through the model's card at tt
(`model/vm_model_tt.mod`). That curve lies within 0.3 deg and 0.06 dB of the slice sweep the
earlier table came from, and 68 of the 512 entries moved by one code. The four corners ran at once
from 08:10 UTC on 2026-12-20, beside other simulations.

| run | command |
|---|---|
| K | `python3 -m sweep --corner CORNER --samples 0 --jobs 1`, for each corner |

| corner | GT | QT | trim | RMS phase before (deg) | RMS phase after (deg) | RMS amplitude after (dB) | least step (deg) | largest step (deg) | AM-PM p=0 (deg) | AM-PM p=48 (deg) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 9 | codes still moving after 3 rounds | 1.49 | 0.70 | 0.226 | 2.17 (p 25) | 3.75 (p 100) | -0.81 | -1.99 | 19.5 |
| ss_cold | 11 | 9 | converged | 2.28 | 1.46 | 0.346 | 2.23 (p 25) | 3.81 (p 122) | -3.38 | -4.76 | 19.8 |
| ss_hot | 12 | 9 | converged | 2.76 | 2.11 | 0.403 | 1.27 (p 31) | 3.81 (p 122) | -6.65 | -7.14 | 43.0 |
| ff_cold | 18 | 9 | converged | 1.88 | 1.48 | 0.262 | 2.08 (p 89) | 3.93 (p 95) | +5.20 | +5.14 | 19.0 |

Every figure still meets the specification's limits. RMS phase after trim moved by less than
0.07 deg at every corner, and the steps are as before. AM-PM of p = 48 is worse at the slow
corners: -4.76 deg at ss_cold (was -3.07) and -7.14 deg at ss_hot (was -5.40). The entries of
p = 16 in the first quadrant at a = 13 and 14 moved across the DAC's carry from code 15 to 16,
where the slice's phase moves most with corner, so the 4 deg target of the review is now missed
at ss_cold too. The ten samples were not run again with this table, so run J's sample figures
belong to the earlier one.
