Design review
=============

The plan was reviewed four times by reviewers who had no part in it: before any circuit existed
(R1 to R10), after the first cut had run (R11 to R19, and a case on the mismatch rows), after
the whole circuit had run with its drawn core and its model (R20 to R32), and when the power-down
mode was planned (R33 onward). Each row below gives the
failing case that was shown, its severity, the fix or the reason for none, and the test or run that
covers it with its latest result. Severity is *high* where a row of the specification would fail,
*medium* where a project row, a budget or a measurement was at risk, and *low* where only a margin
or a document was.

Unless a row names another run, every result is from the CI run `bash .ci/run` of commit 8b469af on
a clean clone beside ../shared (2026-12-20, an 8-core machine); the drawn core's extracted netlist
is in both stages of every bench, every other block is its schematic. "Met" means at every corner
the row names.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Latest result
   * - R1
     - The gain trim was budgeted in current, not in gain: about +/-0.8 dB of I/Q gain against a raw spread of +/-1.2 dB at ss_cold, and a phase pull of about 5 deg.
     - high
     - GT spans at least +/-1.6 dB of I/Q gain, 5 bits; Le 40 pH; four HBT instances a device; the trim iterates GT, QT, GT and fails a code at the end of its range. The mean step of at most 0.11 dB is not met with 5 bits.
     - gtrange bench (rows gt_span_up, gt_span_down, gt_step); trim bench on ten samples at ss_cold (rows iq_imbalance, trim_codes_inside)
     - GT span +1.64/-1.86 dB at ss_cold (the least), up to +1.82/-2.00 dB: met. Mean step 0.113 (ss_cold) to 0.123 dB (ss_hot) against 0.11: **unmet**, pending (gt_step). Trim: imbalance after trim -0.036 to +0.108 dB on the ten samples, no code at the end of its range: met
   * - R2
     - Compression at ss_cold and ff_cold in the 45-degree state: the pair alone compressed 0.6 to 1.0 dB at 35 mV.
     - high
     - At most 26 mV peak at each pair at -12 dBm (the network's split); compression budgeted at p = 16; the follower's peak load current at most half its bias.
     - lin bench at every corner (row compression)
     - worst -0.115 dB at ff_cold (limit 1): met
   * - R3
     - An idle DAC output floats to 1.3 to 1.45 V, over the lv limit, and rests on a pA-level exponential.
     - high
     - A keep-alive of about 1/4 LSB on every main and replica output, through its cascode.
     - rules bench (row lv_rule)
     - highest lv node 1.32 V at ff_cold (VDD12 itself): met
   * - R4
     - At ss_cold with VDD12 at 1.08 V the cascode under the switches enters triode at full scale, and a VCC sweep could not see it.
     - high
     - Unit source, then switch pair, then one cascode a side; headroom counted from the switch gate; the row lowers TAIL 100 mV.
     - headroom bench at ss_cold (row dac_headroom), on the macro and on the drawn slice alone
     - 0.136 % at ss_cold on the macro and on the drawn slice alone (vm_slice configuration, SIGNOFF PASS): met
   * - R5
     - The replica pair was no replica: the network's load swung about 4.8 mS with the code, several degrees.
     - high
     - The replica gets its own Le and its cascode base on VQON.
     - rules bench (row network_load_phase)
     - the network's I/Q phase moves at most 0.64 deg (ss_hot) with the extracted slices: met
   * - R6
     - A PTAT VB_IN puts TAIL at 0.65 V when cold and 1.02 V when hot.
     - medium
     - VB_IN's offset nearly temperature-flat.
     - rules bench (rows tail_window_low, tail_window_high)
     - TAIL 0.861 V (ff_cold) to 0.919 V (ss_hot): met
   * - R7
     - A ratio table attenuates code 15 by only 4 to 5 dB and gives about 7 deg RMS phase error.
     - high
     - The encoder's table inverts the slice's complex gain from a code sweep (tools/gen_table.py).
     - job bench at every corner (rows job_phase, job_attenuation)
     - job_phase at most 2.75 deg (ss_hot); job_attenuation 7.19 (ff_cold) to 7.94 dB (ss_hot): met
   * - R8
     - The plan's CI time was under-counted: 28 to 32 minutes against a 30-minute aim.
     - medium
     - AC for the small-signal reference, short job windows, a model-guided trim, short fault benches.
     - the README's minutes of each CI run
     - the CI run of commit 8b469af, with the model bench on ten samples and four corners, the logic bench, the flow and three faults, took 25 minutes on 8 cores with nothing else running (its spec check 1280 s). The model bench runs its block runs and three macro sessions at once, the job bench steps at 1 ps and lin at 0.5 ps
   * - R9
     - The Gilbert gain line counted Le alone: +10 to +12 dB, not +14.
     - medium
     - Budget with the magnitude of Gm of about 45 mS and R_L of about 105 ohm; worst principal state about -3 dB.
     - ac bench at every corner (row gain)
     - least gain -3.59 dB at ss_hot (limit -8): met
   * - R10
     - A .dc or .op with the encoder in d_cosim sees no clock edge, so the codes a deck believes it set are never loaded.
     - high
     - Decks other than the logic-in-the-loop transient take static codes from an Icarus run of the encoder, and print the codes found on the pins.
     - every bench prints its codes (codeprobe)
     - every bench's run log lists the codes found on the pins; e.g. ac at tt reads p = 16 as SI 0, SQ 0, CI 38, CQ 40, as the encoder gives
   * - R11
     - The slice's gain turns with its code: the least step was 0.89 deg at ss_hot and 0.88 deg on sample 1 at ss_cold after trim, at p = 0 to 1, where each on quad device carries about 26 uA.
     - high
     - A 4 kohm bleed from each pair collector (0.41 mA at 2.7 V); the table made at tt, the corner whose curve lies nearest the mean of ss_hot's and ff_cold's; a Q sign bit in the table.
     - make sweep at the four corners and on ten samples at ss_cold (doc/sweep.md); then the model's step rows
     - make sweep run K (table from the model), nominal models, drawn core, after trim: least step 1.27 deg (ss_hot) to 2.23 deg (target 1.1); RMS phase 0.70 (tt) to 2.11 deg (ss_hot, at 28 GHz; target 2); AM-PM -1.99 (tt), **-4.76 (ss_cold), -7.14 (ss_hot) and +5.20 deg (ff_cold)** against a target of 4: pending (amp-pm, rms-phase-target). The model's rows: least step 1.47 deg (ss_hot), 2.22 deg on the ten samples; RMS phase 0.82 to 2.02 deg (ss_hot), 1.30 to 1.93 deg on the samples
   * - R12
     - The quadrature trim's usable range (codes 1 to 14) reached only -6.2 deg above mid-scale at ss_hot.
     - medium
     - A complementary bank on the I branch, so every step turns quadrature the same way on both branches; LQ recentred.
     - qtrange bench (rows qt_span_code1, qt_span_code14)
     - +11.2/-8.19 deg at ss_hot, the tightest locked corner: met. At two crossed corners -7.97 and -7.99 deg: pending (crossed-qt-span)
   * - R13
     - Schematics carried no wire loads between blocks.
     - medium
     - Estimated loads in vm_top on every net between blocks; the drawn slice brings its own from extraction, and the load coil is retuned to them (576 to 380 pH).
     - ac, lin and job at every corner with the loads and the extracted slice
     - rows met at every corner with the loads and the extracted slices; least gain -3.59 dB at ss_hot
   * - R14
     - Stability rested on one kick, and the ports were unmeasured.
     - medium
     - Output resistance and the two-port's mu as rows; return losses, noise figure, P1dB, IIP3 and settling measured.
     - zout bench (rows stab_zout_re_min, stab_mu_min at tt and ff_cold); ports, noise, p1db, iip3 and settle benches
     - least Re(Zout) 36.2 ohm (ff_cold), least mu 2.13 (ff_cold): met. Recorded: input return loss 1.56 to 1.66 dB, output 6.8 to 14.7 dB, noise figure 19.4 to 21.2 dB (an estimate from .noise), output P1dB -1.2 dBm and IIP3 +4.2 dBm at tt; at tt the gain had not settled within 0.1 dB 2.3 ns after a code change (a self-heating tail)
   * - R15
     - A logic bench that judges the analog error fails a correct encoder.
     - high
     - The encoder drives one copy of the model, the committed table's codes a second; a failure is a difference over 0.2 deg or 0.05 dB, or a move while LOAD is low.
     - logic bench (rows logic_bench, logic_reset) and its fault, the I sign from PH[6] alone (tests/faults/logic_isign_ph6.patch)
     - logic_bench 0 failures over 53 windows, logic_reset 0 unknown outputs: met. The fault is caught: 20 failed windows, 174.5 deg at p = 63
   * - R16
     - A model built from the vm_top session it is compared with agrees by construction.
     - high
     - Nominal parameters from block runs on a harness that splits vm_top at the slices' outputs (network at 8 QT codes, slices at 16 codes and GT 0, 16, 31, load and followers); each corner's and sample's code curves from one vm_top session by sign difference; GT and QT inputs on the model; rows comparing the block model with the transistors at the reference state and at p = 16 and 48.
     - model bench (rows model_gain, model_compare_gain, model_compare_phase at every corner; the state-sweep rows at every corner and on the ten samples) and its fault, bits 4 and 5 of the Q code swapped in vm_top (tests/faults/vm_top_q_bits_swapped.patch)
     - model_gain -0.026 to +0.020 dB; model_compare_gain -0.055 to -0.029 dB; model_compare_phase +0.88 to +1.22 deg (ss_hot), against 1.4: met at every corner. The fault is caught: rms_phase 6.1 to 6.3 deg at the corners
   * - R17
     - The error budget was over the stretch row and had no line for the offset against the reference state.
     - low
     - The budget counts the offset with AM-PM and comes to 1.8 deg RSS.
     - make sweep; the model's rms_phase rows
     - the model's rms_phase rows, after trim: 0.82 (tt) to 2.02 deg (ss_hot, at 28 GHz) over the corners and 1.30 to 1.93 deg on the ten samples at ss_cold; make sweep run K on transistors 0.70 to 2.11 deg. The offset against the reference state is in each state's error, as the specification defines it
   * - R18
     - The sign drivers' lower cascodes saturate at 2.7 V (Vce 0.21 V, Vbc +0.66 V at ss_hot), and no row held it.
     - medium
     - The lower cascodes get their own base rail (vb_low, the VB_IN multiplier scaled by 0.58).
     - rules bench (row hbt_vbc_forward)
     - highest base-collector forward bias 0.18 V (ss_hot) against 0.4 V: met
   * - R19
     - The level plan buys about 10 dB more linearity than asked, at the cost of noise (20 to 23 dB) and input match (1.7 dB).
     - low
     - No fix now: every row is met with it, and the network lies outside the drawn core, so it can be revised once the specification stands. The datasheet states the figures.
     - ports and noise benches
     - input return loss 1.56 to 1.66 dB, noise figure 19.4 to 21.2 dB over the corners
   * - Second review
     - A mismatch row on the model built from block decks judges a sample with no I/Q mismatch, or trims it with another sample's codes.
     - high
     - Each sample's model is built from three ngspice sessions of one vm_top deck with one seed, run at once, so each draws the same sample. One runs the trim procedure. Each of the other two takes one slice's code curve at the 16 knot codes by sign difference, the other slice held at full scale, at mid-scale trim. The reference state is run in all three, and the bench stops unless the sessions agree within 0.01 dB and 0.06 deg.
     - model bench on the ten samples at ss_cold (rows rms_phase_mc, rms_amplitude_mc, step_min_mc, step_max_mc)
     - rms_phase_mc 1.30 to 1.93 deg (sample 6), rms_amplitude_mc 0.326 to 0.364 dB (sample 6), step_min_mc 2.22 deg at the least (sample 8), step_max_mc 3.86 deg at the most (sample 4): met
   * - R20
     - At 3.3 V and 85 C (tt and ff, VDD12 1.32 V, IREF 119.32 uA) VBC reaches 1.356 and 1.358 V, over the 1.32 V rating of the lv gates it drives, because it comes from a resistor off VCC into a diode. At the same crossing TAIL reaches 0.947 V and the DAC's droop 0.41 %.
     - high
     - VBC is the top of a replica stack that IREF itself runs through (R30), so it has no path from VCC; a row holds its move over VCC to 20 mV. The rules and headroom decks repeat their operating point at the 3.3 V, 85 C crossing with each corner's devices, ff_cold's among them, and project rows judge the lv terminals, VBC and the droop there. tt and ff at the crossing are in corners/crossed.toml.
     - rules and headroom benches at the 3.3 V, 85 C crossing (rows lv_rule_crossing, vbc_crossing, dac_headroom_crossing, vbc_vcc); make crossed
     - CI run of commit 81807d6: at the crossing with each corner's devices the highest lv pair is 1.32 V (VDD12 itself), VBC 1.06 to 1.27 V and the droop 0.16 to 0.24 % (limit 0.25); VBC moves under 0.1 uV over VCC: met. make crossed on commit d5d0385 (doc/crossed_corners.md): TAIL 0.959 V at tt_hot_hv, over its 0.95 V window, listed in signoff/pending. The rules deck's crossing pass does not read the codes back, as its nominal pass and the headroom deck do; its figures rest on the same instances and pins
   * - R21
     - At tt the DAC's full scale is 4.62, 4.92 and 5.14 mA at VDD12 1.08, 1.2 and 1.32 V, and the gain moves 0.57 dB over that range, because the references' PMOS mirror runs from VDD12. The encoder's switching then modulates the RF gain, and VDD12 draws 0.5 mA static.
     - medium
     - The references are fed from VCC, and VDD12 feeds only the logic, the switch drivers and the trim inverters. GT's units are copies of one device.
     - a project row on the full scale moved by VDD12 and by VCC at tt; the VDD12 share in the idd bench; the gtrange rows
     - CI run of commit 8b469af: VDD12 drew 0.50 mA static at tt. CI run of commit 81807d6: the full scale moves 0.86 % over VDD12 and 0.92 % over VCC at tt (rows fs_vdd12, fs_vcc, limit 1 %), VDD12 draws 7.5 nA static (row vdd12_static): met
   * - R22
     - At the slow corner a 1.2 ns stage leaves about 0.55 ns for logic, some 2.5 cells, while the table takes 2.43 ns after its port, so one more register stage still leaves about -1.8 ns. The 3.2 ns closure held only because the constraints kept a 0.30 ns port budget; with port delays of a true quarter period the slack is about -0.4 ns.
     - high
     - A 250 MHz clock with port delays of a quarter period, and the job and logic benches at that clock.
     - flow rows (setup slack at least +0.1 ns at the slow corner)
     - CI run of commit 8b469af: setup slack -1.81 ns at the 1.2 ns clock. CI run of commit 81807d6: at 4 ns, +0.137 ns of setup slack at the slow corner, +0.113 ns of hold slack, no route violation: met; the logic bench, 53 windows of 4 ns, 0 failures
   * - R25
     - The noise bench took the source's noise at the corner's temperature, not at 290 K, so near 20 dB the noise figure read about 0.9 dB high at -40 C and 0.9 dB low at 85 C.
     - medium
     - The source is referenced to 290 K at every corner.
     - noise bench at every corner (row noise_figure)
     - CI run of commit 8b469af: 19.4 to 21.2 dB with the source at the corner's temperature. CI run of commit 81807d6: 18.6 (ff_cold) to 21.9 dB (ss_hot), 20.4 dB at tt, with the source at 290 K
   * - R28
     - With the PMOS references on an ideal 1.2 V, the full scale at tt (code 63, GT 31) still moves 3.7 % over VDD12 (4.797, 4.916 and 4.973 mA at 1.08, 1.2 and 1.32 V), because the on-switch's drop of 150, 86 and 53 mV moves the unit sources' Vds, which the replica diode does not see.
     - medium
     - A replica of the on-switch, gate on VDD12, in series with each VBN replica diode and re-centred by its width. Simulated at tt, the full scale then moves 0.3 % (5.077, 5.067 and 5.061 mA).
     - the project row on the full scale moved by VDD12 at tt
     - CI run of commit 81807d6: 0.86 % at tt (row fs_vdd12, limit 1 %): met
   * - R29
     - An npn13G2 between an lv PMOS mirror and a diode either sets the branch current twice or puts a device over its rating (the npn at Vce 2.85 V at ff_cold and 3.3 V, or the PMOS at about 2.5 V). Used as fixed drops, one npn diode leaves the PMOS 2.00 V at ff_cold, two leave 1.33 V at 3.3 V and 85 C and move the full scale about 3 % over VCC, and three do not fit at 2.7 V.
     - high
     - Each mirror output has two lv PMOS cascodes, each in its own well. The first has its gate on the reference's second PMOS diode, two Vsg below VCC, so every mirror device sees the diode's Vsd. The second has its gate on the emitter of an npn cascode that faces the reference's NMOS sink; that npn's Vce takes up VCC's range, so its emitter does not follow VCC (doc/notes/pmos-reference-follows-vcc.md).
     - rules bench (rows lv_rule, vce_rule) at every corner and at the 3.3 V, 85 C crossing; the row on the full scale moved by VCC
     - CI run of commit 81807d6: the highest PMOS pair is 1.26 V at the corners and 1.28 V at the crossing, the highest Vce 1.46 V (ff_cold), the npn cascode's forward Vbc 0.27 V (ss_hot), the full scale moves 0.92 % over VCC at tt (row fs_vcc, limit 1 %): met
   * - R30
     - Fed k times IREF, the 1 um / 1.2 um VBC diode rises 0.36 to 0.49 V from -40 to 85 C. dac_headroom at ss_cold needs k of about 0.65 or more, and VBC of at most 1.25 V at tt and 85 C needs k of at most 0.83, while ff_cold droops 0.56 % at k = 0.7 and ss_hot reaches 1.27 V at k = 0.8. At the present k of 1.246, VBC would reach 1.56 V at ss_hot, a locked corner.
     - high
     - IREF itself runs through a replica of the output stack: a cascode at the output cascode's L, diode-connected, over the reference diode, which stands for the unit source. The on-switch replica planned between them starved at VDD12 = 1.08 V and was left out (doc/notes/vbc-replica-switch-starved.md). VBC must stay at most 1.28 V and the droop at most 0.5 % at every locked corner, ss_hot included.
     - rules and headroom benches at the four corners and at the 3.3 V, 85 C crossing
     - CI run of commit 81807d6: VBC 1.03 (ff_cold) to 1.27 V (ss_hot), row vbc_limit; droop 0.04 (ss_cold) to 0.22 % (ff_cold), rows dac_headroom and dac_headroom_corners: met
   * - R31
     - GT's bits are unequal devices. At ss_cold bit 4 carries 9 % more per unit than bits 0 to 3 (4.5 % elsewhere), and the steps at codes 7 to 8 and 15 to 16, where the trim starts, are 2.3 times the mean, about 0.26 dB. The span at ss_cold is +1.639/-1.864 dB, so even scaled to +1.60 dB up it leaves 1.82 dB down and a mean step of 0.110 dB.
     - medium
     - Every bit, the fixed unit and the diode are copies of one unit device, and the largest step is held at 1.5 times the mean by a project row. The span up must lie within 1.60 to 1.65 dB at every corner; if it does not, gt_step stays unmet with its records.
     - gtrange bench at every corner
     - CI run of commit 8b469af: span +1.64/-1.86 dB at ss_cold, mean step 0.113 (ss_cold) to 0.123 dB (ss_hot). CI run of commit 81807d6: largest step 1.05 to 1.08 times the mean (row gt_step_even): met. Span up 1.62 (ss_cold) to 1.78 dB (ff_cold), down -1.70 to -1.90 dB: met. Mean step 0.107 to 0.119 dB against 0.11: **unmet** at tt, ss_hot and ff_cold after the third recorded attempt, pending with its records (out_of_reach)
   * - R32
     - The CI budget was counted from the CI run of commit 3d8f815 (16 minutes), while the CI run of commit 8b469af took 25 minutes for the same work. The job bench's transient grows from 11.2 to 36.4 ns, which takes its longest run from about 8 to 26 minutes at 1 ps (13 at 2 ps), about 28 minutes of CI, and the drawn vm_qap and vm_out add runs of their own.
     - medium
     - The budget is counted from 25 minutes, and each bench's minutes go in the README. The job bench was to step at 2 ps, but at tt 2 ps moved every window's phase by 0.34 to 0.38 deg and was no faster (22.1 against 19.5 minutes on a quiet machine), so it stays at 1 ps; the check is recorded in its deck. The gtrange bench steps GT across its carries and ends only, and the IREF stack's fix also made the operating points converge faster.
     - the README's minutes of each CI run
     - CI run of commit 8b469af: 25 minutes, the job bench's longest run 7.9 minutes. CI run of commit 81807d6: 30 minutes, the job bench's longest run 13.4 minutes and the model bench's 7.9: met, with no room left; the CI run of commit e6d6328, the same benches, took 33 minutes (ci-time in signoff/pending)
   * - R33
     - With IREF's mirrors stopped VCC still drew 1.01 mA at 3.3 V, because both Vbe multipliers fed themselves through rppd from VCC. Cut at their foot instead, VB_IN, its tap and vb_low rose to VCC and put 2.0 to 2.8 V on lv drains (TAIL, the sign drivers' lp and ln, the VCAS string's sink).
     - high
     - A pin EN, VDD12 logic, cuts the bias. VB_IN and vb_low are fed by PMOS mirror outputs, cascoded as the DAC references are, and fall to VSS in power-down; the VCAS string has an npn cascode above its sink on a tap of R1. Every nref mirror is cut in its drain, so IREF keeps its path. In power-down the mirror gates go to VCC, the first cascodes' gate comes from a copy of the reference diodes kept on at a quarter of its current, and the second cascodes' gate from a divider at a third of VCC (doc/notes/pd-pmos-stack-split.md). Four small NMOS hold the slices' tails at VSS in power-down; without them the DAC's nodes were left to leakage and the operating point went unsolved at ss_cold (doc/notes/pd-tails-left-to-leakage.md).
     - supplies bench at every corner: power-down, VDD12 at 0 V and VCC at 0 V, every lv device and npn13G2 of the macro judged by benches/ratings.py (rows pd_lv_rule, pd_eb_reverse, vdd12_off_lv_rule, vdd12_off_eb_reverse, vcc_off_lv_rule, vcc_off_eb_reverse)
     - CI run of commit e8a06eb (slices extracted, the bias its schematic): in power-down and with VDD12 at 0 V the largest lv pair is 1.2 (tt) to 1.32 V (ff_cold, VDD12 itself), with VCC at 0 V 1.16 to 1.32 V, and the most reversed emitter-base 0.90 to 1.10 V, all met at every corner
   * - R34
     - While VDD12 ramps with VCC and IREF up, the VBN replica switches starve under about 0.62 V and VBN runs up to VCC, 3.30 V at VDD12 = 0.40 V (3.3 V, IREF 100 uA).
     - high
     - An enable detector powered from VBC passes the reference only while EN is above 0.67 to 0.89 V (enable bench), and EN is never above VDD12; its output, VBC or VSS, gates the reference's sink cascode, so the full scale does not follow VDD12 through it (doc/notes/enable-cascode-followed-vdd12.md). VBN has a pull-down in power-down. The detector's second inverter is weak, so it moves the IREF pin by a few mV at DC on either side of its trip, while the crossing itself kicks the pin as a wake does, and the start-up npn has a switch on the detector's output (doc/notes/enable-detector-loads-iref.md).
     - supplies bench: VDD12 from its level to 0 V, up to 1.32 V at 2.6 V/us and back, EN tied to it, at 2.7 and 3.3 V (rows ramp_vbn_2v7, ramp_vbn_3v3, ramp_lv_rule_2v7, ramp_lv_rule_3v3); enable bench: EN swept with VDD12 held (rows en_trip, en_iref_move)
     - CI run of commit e8a06eb: VBN rises at most 0.077 V over its value at the top of the ramp (ss_cold), met at every corner; the detector trips at 0.67 (ff_cold) to 0.89 V (ss_hot) of EN and moves the IREF pin at most 5.3 mV: met. The largest lv pair while the reference starts is 1.32001 (tt) to 1.41 V at 2.7 V and 1.41 to 1.72 V at 3.3 V: **unmet** after four recorded attempts (doc/notes/wake-first-cascode-stress.md), pending
   * - R35
     - When VCC falls in power-down, emitters left high reverse their junctions by up to VCC: one follower without its sink held RFOUT at 3.29 V while VCC fell to 0 V in 10 us, a Vbe of -3.29 V against the model's vbe_max of 1.6 V.
     - high
     - The quad bleeds and the follower sinks are npn current sinks on VB_LOW, cut in power-down. Every emitter left without current gets a path to a rail that follows VCC: cp and cn through their bleed pins and 98 kohm to VCC, dcp and dcn 18 kohm to their pair collectors, RFOUT 98 kohm to OUT, the sign drivers' midpoints and qd2 98 kohm to their collectors' rails (doc/notes/pd-emitter-shunts.md). The datasheet rates VCC ramps at 0.1 V/us at most: at 1 V/us the tap of the thirds divider and then pc lagged VCC, and a PMOS stack device stood 1.44 to 1.53 V; a 5.2 pF capacitor on the tap holds ec to a third of a VCC move (doc/notes/vcc-ramp-lifts-ec.md).
     - supplies bench at every corner: VCC from its level to 0 V and back at 0.1 V/us from power-down with VDD12 up (rows vcc_fall_eb_reverse, vcc_fall_lv_rule), and the power-down, VDD12-off and VCC-off points, each now the settled end of a transient
     - CI run of commit 97bd4db: over the VCC fall and rise the most reversed emitter-base is 0.91 to 1.11 V and the largest lv pair 1.23 to 1.32 V (VDD12 itself at ff_cold), met at every corner; the power-down, VDD12-off and VCC-off rows met as well
   * - R36
     - The CI budget had no room for the power-down checks: a wake bench at four corners, the power-down points and a fourth fault add some 15 run-minutes.
     - medium
     - The wake bench's power-down window is 1.5 us, the shortest whose standby current moves under 5 % over its last tenth at every corner (row standby_settled); its steps are at most 5 ns with no RF. The supplies deck's static points became short transients.
     - the README's minutes of each CI run
     - CI run of commit 97bd4db: the wake bench took 3.3 run-minutes over four corners (0.9 at most, at ss_cold 0.33 outside CI), pd_isolation 1.7 and the supplies bench 17.4 against 7.5 before; the whole run summed about 529 run-minutes on a machine loaded by other runs, against 337 (ci-time in signoff/pending)
   * - R37
     - Smaller faults: the wake estimate was about three times short; ten IREF mirrors need cuts of their own, each drawing charge from IREF at wake; a keeper left out changes nothing in SPICE; at VDD12 = 0 V the DAC's source nodes float; the standby row counts neither the encoder nor IREF.
     - medium
     - The wake bench judges the IREF pin over both edges. Six small NMOS in each slice hold its source nodes at VSS while VDD12 is too low for the switch drivers, gated by a VDD12 detector in vm_bias (gated from PD, they raised the VBN excess of a VDD12 ramp at ss_cold from 0.077 to 0.100 V). The planted fault wires the followers' shunts to VSS, a slip that moves the standby current. The datasheet states what the standby figure leaves out.
     - wake bench at every corner (rows standby_current, standby_settled, sleep_time, wake_time, wake_iref_move, wake_lv_rule, wake_eb_reverse, wake_vce_rule); fault vm_out_shunt_to_vss aimed at standby_current
     - CI run of commit 97bd4db: standby 1.44 to 2.09 uA, window drift 1.7 to 3.9 %, emitter-base at most 1.05 V, met; sleep 49.6 to 74 ns against 50 ns, both DACs 1.5 to 4.5 % off 150 ns after EN rises against 1 % at 100 ns, IREF 53 to 67 mV against 50 mV, an lv pair at 1.41 to 1.70 V, and every cut npn at 2.71 to 3.31 V of Vce while it still carries more than 1 uA: **unmet**, pending (doc/notes/pd-sleep-slow-feeds.md, pd-wake-pc-settling.md, pd-cut-devices-vce.md); `make wake` at tt: 129 ns against 200 ns, met
   * - R38
     - After the build: warm, near VCC's top (3.3 V from 55 C ff, 70 C tt; 3.2 V, 85 C ff), EN falling leaves VB_LOW's npn sinks drawing milliamperes.
     - medium
     - None yet; documented.
     - no project bench
     - failing, pending (pd-hot-3v3)
