# noon-vector

noon-vector is a hard macro for IHP SG13G2: a 24 to 28 GHz current-steering vector modulator that
sets phase (7 bits, 2.8125 degrees a step) and amplitude (4 bits of 0.5 dB) in one block, for every
channel of a 5G phased-array transceiver. A lumped LC all-pass network splits the input into I and
Q; two Gilbert stages weight them with 6-bit current-steering DAC tails and set their signs; a
shared inductive load sums them; emitter followers drive the next stage. A SystemVerilog encoder
maps the 11-bit control word to the signs and DAC codes, and a Python trim procedure sets the
quadrature (QT) and I/Q full-scale (GT) trim pins from its own measurements of each part. The core,
one Gilbert stage with its DAC (vm_slice), is drawn by a script, and both stages of every bench
simulate its extracted netlist. A Verilog-A model, built afresh at each corner and mismatch sample
from simulations of the blocks and the macro, judges the rows over all states and the band. Every
bias comes from IREF alone: IREF flows through a replica of the DAC's output stack, whose top
holds the DAC cascodes' gate, and a cascoded PMOS mirror from VCC feeds the DAC references, so the
DAC's full scale follows neither supply. The datasheet, [`doc/datasheet.md`](doc/datasheet.md), is
the user guide.

**Status of this commit.** The power-down mode is built in full: EN cuts the bias, the quad
bleeds, the sign drivers and the follower sinks, and every emitter left without current follows VCC.
Near the top of the supply range when warm, with typical or fast devices, it fails: EN falling
leaves the npn sinks on VB_LOW drawing milliamperes, at a Vce over their vce_max (in
`signoff/pending`).
The CI run of commit 97bd4db, which built it, did not pass: its spec check ended in ERROR because
the enable bench found no operating point at the power-down end of its EN sweep at ss_cold. The
next commit, 7bd9dd1, gives that sweep the supplies deck's gmin of 0.1 nS, and the enable bench
then met en_trip and en_iref_move at all four corners (signoff sim, outside CI); CI has not yet
run on it. Every other row of that run was judged: the open rows are the project's gt_step,
ramp_lv_rule_2v7, ramp_lv_rule_3v3, dac_headroom_crossing, and the power-down's sleep_time,
wake_time, wake_iref_move, wake_lv_rule and wake_vce_rule, each in `signoff/pending` with its
figures. The least gain of the principal states fell from -3.18 dB (CI run of commit e8a06eb) to
-4.07 dB at ss_hot, still far inside its -8 dB limit. With vm_out as it was before the follower
sinks became npn, the ac bench at ss_hot gives -3.34 dB (signoff sim outside CI, on commit 8b0021a),
so the new sinks take about 0.7 dB there; why is not yet shown.

**Sign-off.** The project needs the sign-off tool `signoff` (on PATH here; read `signoff help`). CI
runs `signoff run` on each configuration in `signoff/`. Only a last line of **SIGNOFF PASS** is signed
off; SIGNOFF OPEN, PARTIAL or FAIL is not. What is not met or not built yet is listed in
`signoff/pending`, which CI prints. The drawn core's configuration, `signoff/vm_slice.toml`, ended in
SIGNOFF PASS in the CI run of commit 97bd4db; `signoff/noon_vector.toml` is not signed off.

```
            QT[3:0]                           GT[4:0]  IREF
               |                                 |       |
RFIN_P/N --> [vm_qap] --I_P/N--> [vm_slice I] --+      [vm_bias] --VBN_I/Q, VBC, VB_IN, VQON,
            all-pass,  --Q_P/N--> [vm_slice Q] --+--OUT_P/N--> [vm_out] --> RFOUT_P/N
            Q=12 L's     E_P/N, ED_P/N --Le--> TAIL, TAILD      L load + EF     (next stage's pair)
                                   SGN_I/Q_P/N from the sign drivers in vm_bias
CLK RST_N LOAD PH[6:0] AMP[3:0] --> [vm_encoder.sv] --> SI, SQ, CI[5:0], CQ[5:0] (VDD12 logic, CLK at most 250 MHz)
EN (VDD12 logic, asynchronous) ---> [vm_bias]: high runs the macro, low powers it down
```

| Pin | Direction | What |
|---|---|---|
| RFIN_P, RFIN_N | in | 100 ohm differential, AC coupled inside |
| RFOUT_P, RFOUT_N | out | emitter followers to the next stage's pair |
| VCC, VDD12, VSS | supply | 2.7 to 3.3 V, 1.08 to 1.32 V (logic and DAC switch drivers), ground |
| IREF | in | 100 uA at 27 C, PTAT |
| SI, SQ, CI[5:0], CQ[5:0] | in | the encoder's outputs to the analog macro (vm_top), VDD12 logic |
| QT[3:0], GT[4:0] | in | quadrature and I/Q full-scale trim, VDD12 logic, static |
| EN | in | VDD12 logic, asynchronous to CLK: high runs the macro, low powers it down |

The encoder's pins are CLK, RST_N, LOAD, PH[6:0] and AMP[3:0] (VDD12 logic, CLK at most 250 MHz).

EN low powers the macro down. An enable detector powered from the IREF pin passes the reference
only while EN is above 0.67 to 0.89 V (the enable bench at four corners, signoff sim outside CI on
commit 7bd9dd1, the bias's schematic alone), and EN may be tied to VDD12: the VBN
replicas never have to carry the reference's copies with VDD12 too low for their switches. Every
mirror on IREF is cut in its drain, so IREF keeps flowing; VB_IN and VB_LOW, fed from the PMOS
reference, fall to VSS, and with VB_LOW go the sign drivers, the quad bleeds' npn sinks (in vm_bias)
and the followers' npn sinks (in vm_out). The slices' tails are held at VSS, and the DAC's source
nodes too while VDD12 is low. The emitters left without current (cp, cn, the dummy cascodes',
RFOUT, the sign drivers' midpoints) are tied through rppd to their base rails or to VCC, so their
junctions rest at zero and follow VCC when it falls. The supplies bench checks every lv device and
npn13G2 of the macro in power-down, at one supply, over a VCC fall and rise at 0.1 V/us (the
datasheet's fastest) and over a VDD12 ramp; the wake bench (`benches/wake.sp`) drives EN down and up
again and prints the standby current, the sleep and wake times, IREF's move and the ratings over
both edges (`benches/ratings.py`). The standby current is 1.4 to 2.1 uA at the four corners (wake
bench, CI run of commit 97bd4db, extracted slices and the other blocks' schematics); near the top
of the supply range when warm, with typical or fast devices (VCC 3.3 V from 55 C up with fast
devices, from 70 C up with typical ones, and 3.2 V and 85 C with fast ones, seen in runs outside
the project's benches), EN falling does not power the macro down, and it keeps drawing
milliamperes; no run of the project's maps where that begins. The sleep and wake times, IREF's
move and the ratings on the edges miss their targets; each is in `signoff/pending` with its figures and notes. `make wake` runs the wake
at 26 GHz: at tt the reference state is within 0.2 dB and 1 deg of its settled gain and phase
129 ns after EN rises (run on commit 167b7c3, against 200 ns).

## Results

Generated from the `spec/table.md` that `signoff run` left in each configuration's run folder, in
the CI run `bash .ci/run` of commit 97bd4db on a clean clone beside ../shared (2026-12-21, an
8-core machine, with an empty HOME). The drawn core's extracted netlist is in both stages of every
bench, and every other block is its schematic, which is why signoff's status column says
"schematic". The rows judged on the model (RMS phase and amplitude error, the steps, model_gain)
come from the Verilog-A model that the model bench builds at each corner and sample
(`doc/model.md`). The two enable rows read "not measured": their bench found no operating point at
ss_cold in that run, which commit 7bd9dd1 fixes (see the status above).

The sign-off configuration `signoff/noon_vector.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least gain of the eight principal states, 24 to 28 GHz | at least -8 | -4.0741 | dB | ss_hot | -4.0741 | -1.5366 | met on the schematic |
| gain at -12 dBm available input minus small-signal gain, 26 GHz, reference and 45-degree states | at least -1, at most 1 | -0.14279 | dB | ff_cold | -0.14279 | 0.018457 | met on the schematic |
| gain of the 0-degree state minus the 90-degree state at 26 GHz, after the trim procedure sets its codes | at least -0.25, at most 0.25 | -0.054029 | dB | ss_cold sample 2 | -0.054029 | 0.043192 | met on the schematic |
| RMS phase error of the 128 states after trim, worst frequency of 24 to 28 GHz | at most 3 | 1.669 | deg | ss_hot | 0.60836 | 1.669 | met on the schematic |
| as rms_phase, on each mismatch sample | at most 3 | 1.5879 | deg | ss_cold sample 10 | 1.1112 | 1.5879 | met on the schematic |
| RMS amplitude error of the 128 phase states after trim, worst frequency of 24 to 28 GHz | at most 1 | 0.31045 | dB | ss_hot | 0.16713 | 0.31045 | met on the schematic |
| as rms_amplitude, on each mismatch sample | at most 1 | 0.30892 | dB | ss_cold sample 2 | 0.26772 | 0.30892 | met on the schematic |
| least adjacent phase step at 26 GHz over all 128 steps; at least 1.0 also means monotonic | at least 1 | 2.0932 | deg | ff_cold | 2.0932 | 2.2062 | met on the schematic |
| greatest adjacent phase step at 26 GHz over all 128 steps | at most 4.6 | 3.7217 | deg | ss_hot | 3.5469 | 3.7217 | met on the schematic |
| step_min_mc | at least 1 | 2.1664 | deg | ss_cold sample 5 | 2.1664 | 2.2812 | met on the schematic |
| step_max_mc | at most 4.6 | 3.7664 | deg | ss_cold sample 6 | 3.6283 | 3.7664 | met on the schematic |
| VCC and VDD12 together, from a transient, in the state and trim codes that draw the most | at most 24 | 19.207 | mA | tt | 19.207 | 19.207 | met on the schematic |
| model gain minus transistor gain in the reference state, worst of 24, 26 and 28 GHz | at least -0.5, at most 0.5 | -0.022644 | dB | ss_cold | -0.022644 | 0.020505 | met on the schematic |
| fall of the I DAC's full-scale output current, at the GT code that draws most, when its output node is lowered 100 mV below its operating point | at most 0.5 | 0.04111 | % | ss_cold | 0.04111 | 0.04111 | met on the schematic |
| the whole circuit with its logic acting: worst phase error of the eight principal states, each in its own octant | at most 22.5 | 2.4411 | deg | ss_hot | 0.79099 | 2.4411 | met on the schematic |
| the whole circuit with its logic acting: attenuation of amplitude code 15 against code 0 at 0 degrees, 26 GHz | at least 6.5, at most 8.5 | 7.8604 | dB | ff_cold | 7.359 | 7.8604 | met on the schematic |
| emitter-follower buffer on its load: ringing 1 to 1.5 ns after a kick over ringing in the first 0.5 ns | at most 0.1 | 7.0072e-06 |  | ff_cold | 9.8674e-07 | 7.0072e-06 | met on the schematic |
| failed checks of the encoder's self-checking bench in ngspice through d_cosim around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.13718 | ns | tt | 0.13718 | 0.13718 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1129 | ns | tt | 0.1129 | 0.1129 | met |
| rms_phase_stretch | at most 2 | 1.669 | deg | ss_hot | 0.60836 | 1.669 | met on the schematic (stretch) |
| RMS phase error with the trim pins at mid-scale | at most 6 | 2.4282 | deg | ss_hot | 1.4062 | 2.4282 | met on the schematic (stretch) |
| highest voltage between two terminals of any sg13_lv device (nMOS nodes against VSS, every PMOS pair in its own well), codes 0, 32, 63 (design review R3) | at most 1.32 | 1.32 | V | ff_cold | 1.2 | 1.32 | met on the schematic |
| highest Vce of any npn13G2 kind, codes 0, 32, 63: the model's vce_max is 1.6 V | at most 1.6 | 1.5828 | V | ff_cold | 1.2699 | 1.5828 | met on the schematic |
| TAIL at the operating codes 32 and 63 (design review R6) | at least 0.75 | 0.78899 | V | ff_cold | 0.78899 | 0.88772 | met on the schematic |
| TAIL at the operating codes 32 and 63 (design review R6) | at most 0.95 | 0.92401 | V | ss_hot | 0.8064 | 0.92401 | met on the schematic |
| the all-pass network's I/Q phase moved by the DAC code, 0 to 63 (design review R5) | at most 1 | 0.64119 | deg | ss_hot | 0.22362 | 0.64119 | met on the schematic |
| I/Q gain moved by GT from 16 to 31 (design review R1) | at least 1.6 | 1.7091 | dB | ss_cold | 1.7091 | 1.9063 | met on the schematic |
| I/Q gain moved by GT from 16 to 0 (design review R1) | at most -1.6 | -1.7975 | dB | ss_cold | -2.0321 | -1.7975 | met on the schematic |
| mean I/Q gain step of GT (design review R1) | at most 0.11 | 0.12704 | dB | ff_cold | 0.11312 | 0.12704 | missed on the schematic |
| largest of GT's steps at both ends and across every carry (0 to 4, 7 to 8, 15 to 16, 30 to 31) over the mean step (design review R31) | at most 1.5 | 1.0766 |  | ss_cold | 1.0468 | 1.0766 | met on the schematic |
| quadrature moved by QT from mid-scale 8 to code 1, the lowest code a trimmed sample may end on | at least 8 | 11.081 | deg | ss_hot | 11.081 | 12.333 | met on the schematic |
| quadrature moved by QT from mid-scale 8 to code 14, the highest code a trimmed sample may end on | at most -8 | -8.0966 | deg | ss_hot | -9.1697 | -8.0966 | met on the schematic |
| a trim code ending at either end of its range fails the sample, even inside +/-0.25 dB (design review R1) | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |
| VBC, the DAC cascodes' gate (design review R20, R30) | at most 1.28 | 1.2678 | V | ss_hot | 1.0297 | 1.2678 | met on the schematic |
| VBC moved by VCC from 2.7 to 3.3 V (design review R20) | at most 20 | 2.595e-05 | mV | ss_hot | 1.1346e-05 | 2.595e-05 | met on the schematic |
| as dac_headroom, at every corner (design review R30) | at most 0.5 | 0.2479 | % | ff_cold | 0.04111 | 0.2479 | met on the schematic |
| as lv_rule, with each corner's devices at VCC 3.3 V, VDD12 1.32 V, 85 C and IREF 119.32 uA, a crossing of supply and temperature that the corners leave out; the deck prints a Vbe there to show the temperature reached the models (design review R20) | at most 1.32 | 1.32 | V | tt | 1.32 | 1.32 | met on the schematic |
| largest terminal pair of any sg13_lv device of the macro with EN low at this corner's supplies, over the last 0.1 us of a transient in which EN falls and 2 us settle the power-down (design review R33) | at most 1.32 | 1.32 | V | ff_cold | 1.2335 | 1.32 | met on the schematic |
| most reversed emitter-base junction of any npn13G2 of the macro with EN low (design review R33) | at most 1.6 | 1.0621 | V | ff_cold | 0.90706 | 1.0621 | met on the schematic |
| as pd_lv_rule, with VCC up and VDD12 and EN at 0 V, the code pins at their levels, at the end of a transient in which VDD12 falls from power-down (design review R34) | at most 1.32 | 1.32 | V | ff_cold | 1.2131 | 1.32 | met on the schematic |
| as pd_eb_reverse, with VCC up and VDD12 at 0 V (design review R34) | at most 1.6 | 1.0825 | V | ff_cold | 0.90618 | 1.0825 | met on the schematic |
| as pd_lv_rule, with VDD12 and EN up and VCC at 0 V, IREF still flowing, at the end of a transient in which VCC falls at 0.1 V/us from power-down and EN then rises | at most 1.32 | 1.32 | V | ff_cold | 1.1598 | 1.32 | met on the schematic |
| as pd_eb_reverse, with VDD12 and EN up and VCC at 0 V | at most 1.6 | 0.27793 | V | ss_hot | 0.061486 | 0.27793 | met on the schematic |
| most reversed emitter-base junction of any npn13G2 of the macro while VCC falls from this corner's level to 0 V and rises back at 0.1 V/us, the datasheet's fastest, with the macro in power-down and VDD12 up (design review R35) | at most 1.6 | 1.1064 | V | ff_cold | 0.90708 | 1.1064 | met on the schematic |
| largest terminal pair of any sg13_lv device of the macro over the VCC fall and rise of vcc_fall_eb_reverse (design review R35) | at most 1.32 | 1.32 | V | ff_cold | 1.2323 | 1.32 | met on the schematic |
| largest terminal pair of any sg13_lv device over a transient at VCC 2.7 V in which VDD12 falls from its level to 0 V, rises to 1.32 V at 2.6 V/us, holds and falls back to 0 V, EN tied to VDD12 (design review R34) | at most 1.32 | 1.4101 | V | ss_hot | 1.32 | 1.4101 | missed on the schematic |
| as ramp_lv_rule_2v7, at VCC 3.3 V (design review R34) | at most 1.32 | 1.6747 | V | ff_cold | 1.4132 | 1.6747 | missed on the schematic |
| highest VBN_I or VBN_Q over the VDD12 ramp of ramp_lv_rule_2v7 from its first fall on, less its value at the top of the ramp (design review R34) | at most 0.1 | 0.074693 | V | ss_cold | 0.052626 | 0.074693 | met on the schematic |
| as ramp_vbn_2v7, at VCC 3.3 V (design review R34) | at most 0.1 | 0.074366 | V | ss_cold | 0.055008 | 0.074366 | met on the schematic |
| EN at which the bias's enable detector switches, VDD12 held: above the 0.62 V under which the VBN replicas starve, below VDD12's least 1.08 V by 0.13 V (design review R34) | at least 0.65, at most 0.95 |  | V |  |  |  | not measured |
| largest move of the IREF pin as EN sweeps from 0 to VDD12, from its on-state voltage | at most 50 |  | mV |  |  |  | not measured |
| VBC at the crossing of lv_rule_crossing (design review R20) | at most 1.28 | 1.2679 | V | ss_cold | 1.0574 | 1.2679 | met on the schematic |
| as dac_headroom, at the crossing of lv_rule_crossing (design review R20) | at most 0.25 | 0.2568 | % | ff_cold | 0.17278 | 0.2568 | missed on the schematic |
| I DAC full scale (code 63, GT = 31) moved by VDD12 from 1.08 to 1.32 V (design review R21, R28) | at most 1 | 0.63603 | % | tt | 0.63603 | 0.63603 | met on the schematic |
| I DAC full scale (code 63, GT = 31) moved by VCC from 2.7 to 3.3 V (design review R21, R29) | at most 1 | 0.043202 | % | tt | 0.043202 | 0.043202 | met on the schematic |
| VDD12's current from a transient, static codes, in the candidates of supply_current (design review R21) | at most 0.2 | 8.8775e-06 | mA | tt | 8.8775e-06 | 8.8775e-06 | met on the schematic |
| gain of the model built from block simulations minus the transistors', states p = 16 and 48, worst of 24, 26 and 28 GHz (design review R16) | at least -0.5, at most 0.5 | -0.027643 | dB | ss_hot | -0.027643 | 0.016993 | met on the schematic |
| phase against the reference state, model built from block simulations minus the transistors', states p = 16 and 48, worst of 24, 26 and 28 GHz: within half a phase step (design review R16) | at least -1.4, at most 1.4 | 1.2926 | deg | ss_hot | 0.76975 | 1.2926 | met on the schematic |
| highest base-collector forward bias of any npn13G2 meant to stay forward-active, codes 0, 32, 63 and both signs. In the kit's model one Nx=1 device at 0.5 mA loses 1% of its collector current, and gains 10% of base current, at Vbc 0.64 V at ss_hot and 0.72 V at tt (hbt_vbc bench, signoff sim at tt and ss_hot outside CI on commit d5d0385); 0.4 V keeps the junction's injection some three decades under that at 85 C, and still admits the input pairs' +0.2 V when cold | at most 0.4 | 0.35086 | V | ss_hot | 0.020453 | 0.35086 | met on the schematic |
| least real part of the differential output impedance at RFOUT, 1 to 200 GHz, reference state, input on the 100 ohm source | at least 0 | 36.134 | ohm | ff_cold | 36.134 | 40.612 | met on the schematic |
| least Edwards-Sinsky mu of the macro as a two-port, 1 to 100 GHz, reference state; the bench also prints Rollett K and \|Delta\| and checks its method on a resistive divider | at least 1 | 2.3527 |  | ff_cold | 2.3527 | 2.9502 | met on the schematic |
| recorded for the datasheet: least input return loss against 100 ohm, 24 to 28 GHz, with the next stage on RFOUT; about 1.7 dB by the level plan | no limit | 1.6202 | dB | tt | 1.5643 | 1.6638 | measured on the schematic (stretch) |
| recorded for the datasheet: least output return loss against 100 ohm, 24 to 28 GHz, input on the 100 ohm source | no limit | 11.124 | dB | tt | 7.9584 | 15.556 | measured on the schematic (stretch) |
| recorded for the datasheet: noise figure at 26 GHz in the reference state, an estimate from .noise with the next stage's own noise counted in | no limit | 20.781 | dB | tt | 19.05 | 22.268 | measured on the schematic (stretch) |
| recorded for the datasheet: output 1 dB compression point at 26 GHz against 100 ohm, reference state, from three transient drive levels | no limit | -2.1294 | dBm | tt | -2.1294 | -2.1294 | measured on the schematic (stretch) |
| recorded for the datasheet: input third-order intercept from two tones at 25.5 and 26.5 GHz, -15 dBm each, the lower of the two products | no limit | 4.8626 | dBm | tt | 4.8626 | 4.8626 | measured on the schematic (stretch) |
| recorded for the datasheet: time from a code change (p = 0 to 32) until the output stays within 1 deg and 0.1 dB of the new state, in a run that ends 2.3 ns after the change; the bench prints gain_settled_in_run = 0 where the gain had not settled by then | no limit | 2007.7 | ps | tt | 2007.7 | 2007.7 | measured on the schematic (stretch) |
| recorded for the datasheet: least isolation from RFIN to RFOUT with EN low, 24 to 28 GHz, on the fixture, reference state | no limit | 118.91 | dB | ss_cold sample 1 | 111.65 | 118.91 | measured on the schematic (stretch) |
| VCC plus VDD12 current with EN low, at the end of the wake bench's 1.5 us power-down window; it counts neither the encoder nor IREF, whose source feeds the pin from VSS | at most 20 | 2.0865 | uA | ff_cold | 1.444 | 2.0865 | met on the schematic |
| change of the standby current over the power-down window's last tenth, which shows the window long enough | at most 5 | 3.897 | % | ss_hot | 1.6876 | 3.897 | met on the schematic |
| from the midpoint of EN's 1 ns falling edge until the VCC plus VDD12 current stays under 1 % of its on value | at most 50 | 74.09 | ns | ss_hot | 49.572 | 74.09 | missed on the schematic |
| from the midpoint of EN's 1 ns rising edge until the I and Q DAC currents, each read in the coils of both its sides, stay within 1 % of their on-state values (design review R37) | at most 100 | 150.5 | ns | tt | 150.5 | 150.5 | missed on the schematic |
| largest move of the IREF pin from its on-state voltage over the fall of EN, the power-down window and the wake (design review R37) | at most 50 | 67.198 | mV | ss_hot | 53.375 | 67.198 | missed on the schematic |
| largest terminal pair of any sg13_lv device of the macro over the fall of EN, the power-down window and the wake | at most 1.32 | 1.7008 | V | ff_cold | 1.4073 | 1.7008 | missed on the schematic |
| most reversed emitter-base junction of any npn13G2 of the macro over the fall of EN, the power-down window and the wake | at most 1.6 | 1.0546 | V | ff_cold | 0.90672 | 1.0546 | met on the schematic |
| highest Vce of any npn13G2 of the macro while it carries more than 1 uA of collector current, over the fall of EN, the power-down window and the wake: the model's vce_max is 1.6 V, and an npn that is off may stand more | at most 1.6 | 3.3087 | V | ff_cold | 2.7112 | 3.3087 | missed on the schematic |

The settle_time figure at tt, 2008 ps, is a settling time in this run: the phase was within 1 deg
392 ps after the change, and the gain within 0.1 dB at 2.0 ns (0.095 dB off at the run's end),
the tail of the HBTs' self-heating with a time constant of about 4.7 ns (the settle bench's
gain_settled_in_run = 1 and gain_tail_tau_ns, same CI run).

The drawn core alone, `signoff/vm_slice.toml` (zero DRC errors, LVS match, extraction):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the drawn slice: fall of its DAC's full-scale output current, at the GT code that draws most, when TAIL is lowered 100 mV below its operating point | at most 0.5 | 0.04111 | % | ss_cold | 0.04111 | 0.04111 | met |

| configuration | verdict | minutes |
|---|---|---|
| `signoff/noon_vector.toml` | SIGNOFF FAIL noon_vector (spec ERROR: the enable bench at ss_cold, fixed in commit 7bd9dd1) | 80 (its spec check 4248 s, its faults 589 s) |
| `signoff/vm_slice.toml` | SIGNOFF PASS vm_slice | under 1 |

The whole run (installs, drawing the core, `make test` with 172 tests passed, both `signoff run`s)
took 82 minutes on 8 cores, of which the first 40 shared the machine with a helper's `make wake`
(82 minutes on one core) and model runs. Each bench's minutes, from its run folders' file times
(`python3 tools/bench_minutes.py build/signoff/noon_vector`), are wall minutes on the loaded
machine:

| bench | runs | longest run (min) | sum of runs (min) |
|---|---|---|---|
| ac | 4 | 3.7 | 13.3 |
| enable | 4 | 0.8 | 1.1 |
| flow | 1 | 8.0 | 8.0 |
| gtrange | 4 | 4.7 | 17.4 |
| headroom | 4 | 2.0 | 3.8 |
| idd | 1 | 7.3 | 7.3 |
| iip3 | 1 | 2.3 | 2.3 |
| job | 4 | 34.2 | 132.5 |
| lin | 4 | 5.0 | 18.9 |
| logic | 1 | 0.9 | 0.9 |
| model | 14 | 19.7 | 219.9 |
| noise | 4 | 0.6 | 1.9 |
| p1db | 1 | 1.9 | 1.9 |
| pd_isolation | 10 | 0.2 | 1.7 |
| ports | 4 | 0.4 | 1.4 |
| qtrange | 4 | 1.8 | 6.6 |
| rules | 4 | 2.8 | 9.7 |
| settle | 1 | 2.3 | 2.3 |
| stab | 4 | 2.4 | 9.2 |
| supplies | 4 | 4.4 | 17.4 |
| trim | 10 | 10.1 | 45.5 |
| wake | 4 | 0.9 | 3.3 |
| zout | 2 | 1.5 | 2.7 |

Their sum, about 529 run-minutes, is well over the 337 of the CI run of commit 6d77be8 and the 184
of commit 81807d6 (ci-time in `signoff/pending`). The power-down's own benches take 3.3 (wake, four
corners) and 1.7 (pd_isolation, ten samples at ss_cold) of them, and the supplies bench grew from
7.5 to 17.4 because its power-down points are now transients; the rest of the growth, mostly in
the model (220), job (133) and trim (46) benches, came with the load and was not measured apart.
The job bench is the longest: the encoder runs at its 250 MHz clock, so each of its nine states
takes a 4 ns window and the transient is 36.4 ns, at 1 ps steps (2 ps was no faster); its longest
run took 34.2 minutes, past the default 30-minute time-out, so the configuration sets patience = 2.
The model bench runs its block simulations and three sessions of the macro at once, so one of its
runs keeps up to four cores busy. The four faults (the cascode replica of the IREF stack two thirds
as wide, bits 4 and 5 of the Q code swapped in vm_top, the I sign from PH[6] alone, the followers'
shunts wired to VSS) were each caught, by vbc_limit, rms_phase, logic_bench and standby_current.

Corners: tt (3.0 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 85 C), ff_cold (3.3 V, -40 C),
with VDD12 1.2/1.08/1.08/1.32 V and a PTAT IREF (the locked limits). The rules and headroom decks
also repeat their operating point at VCC 3.3 V, VDD12 1.32 V, 85 C and IREF 119.32 uA with each
corner's devices, a crossing of supply and temperature that the locked corners leave out; the
crossing rows judge it. iq_imbalance, trim_codes_inside and the model's rows marked "on each
mismatch sample" run on ten fixed-seed mismatch samples at ss_cold. The rows after the
specification's own are the project's, each holding a finding of the design review
(`doc/design_review.rst`); rows marked stretch with no limit only record a figure for the datasheet.

## Using it

| command | what it does |
|---|---|
| `make typ STATE=16 AMP=0` | the whole modulator at 26 GHz, tt, one state: its codes (from Icarus), gain and phase |
| `make corners STATE=16 AMP=0` | the same at the four corners |
| `make wake` | the wake at 26 GHz, tt: gain and phase of the reference state as EN rises after a settled power-down, until within 0.2 dB and 1 deg of their settled values (outside CI) |
| `make oppoint` | the operating points that the circuits' comments quote, at the four corners and at tt from 2.7 to 3.3 V |
| `make mc VDD=2.7` | the trim on the ten fixed-seed mismatch samples at ss_cold |
| `make trim SAMPLE=7` | the production trim on one mismatch sample at ss_cold, on the extracted core: prints its GT and QT codes and the imbalance after trim |
| `make sweep CORNER=ss_cold SAMPLES=10` | every phase state and the amplitude states of p = 0 and 48 on transistors, 24 to 28 GHz, before and after trim, one ngspice session a sample (`doc/sweep.md`); `SAMPLES=0` for the corner's nominal models |
| `make layout` | draws the core (`layout/vm_slice.py`), then DRC, LVS, extraction and its headroom row (`signoff run signoff/vm_slice.toml`) |
| `make extracted` | draws the core and writes its extracted netlist to `build/extracted/`, which the standalone trim and sweep simulate |
| `make crossed` | each block's shortest bench at the six crossed corners of `corners/crossed.toml`, among them 3.3 V at 85 C (outside CI; `doc/crossed_corners.md`) |
| `make card` | the model bench at tt (nominal models, extracted core); writes its card, `model/vm_model_tt.mod` |
| `make table` | the encoder's table from the I slice's code sweep through that card (`python3 -m model.table`, then `tools/gen_table.py`) |
| `make states` | all 2048 control words through the card at 26 GHz: `build/states/states.csv`, the figures per amplitude code, and `doc/img/states_tt.png` (needs matplotlib) |
| `python3 -m model --corner ss_hot [--sample N]` | the model bench standalone, one corner or mismatch sample (`doc/model.md`) |
| `python3 -m logic` | the encoder's self-checking bench around the model through d_cosim, and the reset test in Icarus |
| `make flow` | the encoder through the kit's stock OpenROAD flow (`flow/run.tcl`) |
| `python3 doc/plots.py build/signoff/noon_vector/spec/model` | the datasheet's plots from a sign-off run's model folders (needs matplotlib) |
| `make test` | the project's own tests (pytest: encoder in Icarus, table generator, trim procedure and sweep on stand-ins, the model's fits and deck, the logic bench's arithmetic, and the drawn core's substrate ties: every part of its N+ active outside NWell within 20 um of a tie); draws the core first if needed |
| `make signoff` | `signoff run signoff/noon_vector.toml` |

**The test command** (what `.ci/run` runs, after installing what it uses): `make test`, then
`signoff run` on each configuration in `signoff/` (the core is drawn first); it then prints
`signoff/pending`, and fails on anything that is not pending.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE: `lumped.spice` (`ind_q12`, the inductor model:
  the kit has none), `vm_qap.spice`, `vm_slice.spice`, `vm_bias.spice`, `vm_out.spice`, and
  `vm_top.spice`, the analog macro with its estimated wire loads.
- `layout/vm_slice.py`: the drawn core (KLayout Python, run by `$PYTHON_EXE`); it writes
  `build/layout/vm_slice.gds` and `doc/img/vm_slice_layout.png`.
- `rtl/`: `vm_encoder.sv` and its generated table `vm_encoder_table.svh` (from
  `rtl/data/model_tt.csv` by `tools/gen_table.py`), `tb_codes.sv` (the Icarus bench that gives
  the decks their static codes), `tb_reset.sv` (the reset test).
- `model/`: the Verilog-A model `vm_model.va`, its card at tt `vm_model_tt.mod` (generated by
  `make card`), the harness that splits vm_top for the block runs, and the model bench
  (`python3 -m model`, with `model.table` and `model.states`).
- `logic/`: the encoder's self-checking bench and reset test (`python3 -m logic`).
- `flow/`: `run.tcl`, `config.mk` and `vm_encoder.sdc`, the encoder through the kit's stock
  OpenROAD flow.
- `benches/`: plain ngspice decks, one a bench; `fixture.sp` (the 100 ohm source and the next
  stage's pair), `dut.sp` (the macro between them), `codebits.sp` (static codes), `job_logic.sp`
  (the encoder in the loop through d_cosim).
- `trim/`: the trim procedure (Python product code), `python3 -m trim`.
- `sweep/`: the transistor-level state sweep, `python3 -m sweep`.
- `tools/`: `encoder_codes.py` (Icarus runs of the encoder), `gen_table.py`, `bench_minutes.py`
  (each bench's minutes in a sign-off run folder).
- `signoff/`: `noon_vector.toml` (kind models; includes the locked `noon_vector.limits.toml`),
  `vm_slice.toml` (kind analog, the drawn core; includes the locked `vm_slice.limits.toml`),
  `pending`.
- `corners/crossed.toml`: the crossed corners, for `make crossed`.
- `doc/`: `datasheet.md` (the user guide), `design_review.rst` (each finding, its fix, its test and
  latest result), `sweep.md`, `model.md`, `crossed_corners.md`, `notes/` (each design failure,
  with its cause and fix), `plots.py` (the datasheet's plots) and `img/`.
- `tests/`: pytest cases; inputs the project wrote are in `tests/cases/`; the planted faults are in
  `tests/faults/`.
