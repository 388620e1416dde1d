# noon-vector: the project's design-review table

Each finding of the design review of the plan (R1 to R10), and each case of the second review of
the plan that held for it, with the test or run that shows it and its latest result. Every figure
below is from one run: **the CI run `bash .ci/run` of commit cca1f69 on a clean clone beside
../shared** (this session's machine, 2026-12-19; `signoff run signoff/noon_vector.toml`, transistor
schematics, four corners, ten mismatch samples where a row names them), read from its run folders;
the CI runs of commits 18abf0a and 6e73530 gave the same row figures. Commits after cca1f69 changed
documents only. "Met" means every corner the row names.

| finding | test or run that shows it | latest result |
|---|---|---|
| R1: the gain trim budgeted in current, not gain | `gtrange` bench (rows gt_span_up, gt_span_down, gt_step: I/Q gain at GT = 0, 16, 31, 26 GHz) and the `trim` bench on the ten ss_cold samples (rows iq_imbalance, trim_codes_inside) | span up +1.63 dB (ss_cold) to +1.78 (tt), down -1.85 (ss_cold) to -1.97 (tt): met. Mean step 0.112 dB (ss_cold) to 0.121 (tt) against 0.11: **unmet**, pending (docs/notes/gt-trim-unit-ratio.md). Trim: imbalance after trim -0.044 to +0.045 dB on the ten samples, no code at the end of its range. Phase pull across GT's range 0.9 deg (ss_cold) to 5.6 deg (ff_cold) |
| R2: compression when cold, 45-degree state | `lin` at every corner, printing both states (row compression) | worst -0.168 dB at ff_cold, p = 16 (p = 0: -0.052 dB); ss_cold p = 16: -0.128 dB: met |
| R3: an idle DAC output floats | `rules` bench (row lv_rule): TAIL and TAILD at codes 0, 32, 63 and the highest node an lv terminal touches | idle TAIL (code 0) 0.98 V (ff_cold) to 1.08 V (ss_hot); highest lv node = VDD12 itself (1.32 V at ff_cold): met |
| R4: DAC compliance set by the switch gate | `headroom` bench at ss_cold, code 63, GT = 31 (row dac_headroom), printing each source's and the cascode's Vds with TAIL lowered | 0.137 % fall for 100 mV (limit 0.5); unit sources' Vds 0.286 V and cascode's 0.410 V at the lowered point: met |
| R5: the dummy pair was not a replica | `rules` bench (row network_load_phase): the network's I/Q phase and amplitude at its outputs with both slices at codes 0, 32, 63 | phase moves at most 0.50 deg (ss_hot), amplitude 0.16 dB: met |
| R6: a PTAT VB_IN | `rules` bench (rows tail_window_low/high): TAIL at the operating codes 32 and 63 | 0.861 V (ff_cold) to 0.915 V (ss_hot), inside 0.75-0.95: met |
| R7: a ratio table misses job_attenuation | `job` bench at every corner (rows job_phase, job_attenuation), the table made by tools/gen_table.py from the tt code sweep | worst phase error of the principal states 5.11 deg (ss_cold; limit 22.5); a = 15 attenuation 7.41 (ff_cold) to 8.20 dB (ss_hot; window 6.5-8.5): met. The generator reports 4.60 dB for a ratio table on the same sweep |
| R8: CI time under-counted | the README's table of results, with each bench's minutes | the whole CI took under 3 minutes on 8 cores (164 s) |
| R9: the Gilbert gain line counted Le alone | `ac` at ss_hot (row gain) | least gain of the principal states -2.98 dB at ss_hot (budget about -3, limit -8): met |
| R10: codes set through d_cosim don't reach DC or AC | every deck that is not the logic-in-the-loop transient takes its codes from an Icarus run of the encoder (`build/codes/*.inc`, `make codes`) and prints the codes it read back from the macro's pins through `codeprobe` (ac, lin, idd, headroom, stab, rules, gtrange, typ; job prints each window's codes; trim prints the codes it applied) | e.g. ac at tt: p = 16 read back as SI 0, SQ 0, CI 37, CQ 34, as the encoder gives |
| Second review, case 1: mismatch rows on the model can lose the I/Q mismatch they judge | held for the plan (a block deck with the same seed draws other devices than vm_top's slices). The model is not built yet: the rule is in its description (docs/model.md, "One sample, one session") | not built yet; listed in signoff/pending (model-one-session and the model's rows) |

Other checks the project keeps as its own rows (same run): no npn13G2 above Vce 1.6 V (row
vce_rule, worst 1.43 V at ff_cold); the trim's codes
inside their ranges on every sample (row trim_codes_inside).

Open from the blocks' own benches (not rows): the quadrature trim reaches only -7.0 deg above
mid-code at ss_hot, with steps of 0.8 to 2.0 deg, and pulls the I/Q amplitude by about 0.21 dB a
code (benches/qap.sp; docs/notes/vm_qap-trim-compression.md; pending qt-range).
