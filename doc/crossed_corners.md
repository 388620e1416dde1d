# Crossed corners

The locked corners move process, supply and temperature together. The crossed corners take those
extremes apart, inside the ranges the specification allows, to find a block that depends on one of
them alone. They live in `corners/crossed.toml`, which includes the sign-off configuration and adds
seven corners. `make crossed` runs each block's shortest bench there, outside CI.

| corner | process (MOS, HBT) | res, cap | VCC | VDD12 | temperature | IREF |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, wcs | wcs, wcs | 3.3 V | 1.32 V | -40 C | 77.68 uA |
| ss_hot_hv | ss, wcs | wcs, wcs | 3.3 V | 1.32 V | 85 C | 119.32 uA |
| ff_hot_lv | ff, bcs | bcs, bcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |
| ssdev_bcspass | ss, wcs | bcs, bcs | 2.7 V | 1.08 V | -40 C | 77.68 uA |
| ffdev_wcspass | ff, bcs | wcs, wcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |
| tt_hot_hv | tt, typ | typ, typ | 3.3 V | 1.32 V | 85 C | 119.32 uA |
| ff_hot_hv | ff, bcs | bcs, bcs | 3.3 V | 1.32 V | 85 C | 119.32 uA |

tt_hot_hv, ff_hot_hv and ss_hot_hv are the highest supply at the hottest temperature, where an
earlier bias put VBC over the lv rating and where VB_IN, while it followed VCC, put TAIL over its
window. The sign-off configuration reaches the same crossing inside its own decks:
the rules and headroom benches repeat their operating point at 3.3 V, VDD12 1.32 V, 85 C and
IREF 119.32 uA with each locked corner's devices (rows lv_rule_crossing, vbc_crossing and
dac_headroom_crossing).

| block | bench | rows | result at the seven crossed corners |
|---|---|---|---|
| vm_qap | qtrange | qt_span_code1, qt_span_code14 | code 1: +10.5 to +13.8 deg, met. Code 14: -7.97 deg at ssdev_bcspass and -7.99 deg at ff_hot_lv, **missed** by 0.03 deg and less; -8.4 to -10.1 deg at the other five |
| vm_slice | headroom | dac_headroom, dac_headroom_crossing, vbc_vcc, fs_vdd12, fs_vcc | droop 0.05 to 0.26 %, met; VBC moves under 0.1 uV over VCC; the full scale moves 1.11 % over VDD12 at ssdev_bcspass and 1.04 % at ss_cold_hv, **over** the 1 % that the row holds at tt, and 0.16 to 0.49 % at the other five; over VCC it moves 0.24 % at most |
| vm_bias | rules | lv_rule, vce_rule, tail windows, network_load_phase, hbt_vbc_forward, vbc_limit, the crossing rows | highest lv pair 1.32 V (VDD12 itself), highest PMOS pair 1.24 V, VBC 1.06 to 1.27 V, Vce at most 1.51 V, Vbc at most 0.31 V, all met. TAIL 0.798 V (ssdev_bcspass) to 0.959 V (ffdev_wcspass), **over** the 0.95 V window at ffdev_wcspass; at ss_hot_hv it is 0.942 V, and 0.916 V at tt_hot_hv |
| vm_out | stab | buffer_stability | 1.2e-6 to 5.2e-6 (limit 0.1), met |

Every run is `make crossed` on the work of commit 46339d8 (the bias cut by EN, VB_IN fed from the
PMOS reference), on 2026-12-21, outside CI, with the drawn core's extracted netlist in both
stages.

Three figures miss at crossed corners, and each stays listed in `signoff/pending`:

- The QT span at code 14 (crossed-qt-span). Both corners that miss it have the fast passives
  (bcs), whatever their transistors and temperature, and both with the slow passives meet it with
  0.4 deg or more to spare. A slightly larger Q-side unit is the likely mend. It needs the network
  re-centred and the encoder's table regenerated, and was not tried.
- TAIL at ffdev_wcspass (crossed-tail-window), 9 mV over its window. VB_IN's feed is now a PTAT
  current, which is largest at 85 C, and the slow resistors raise the multiplier's Vbe share. The
  droop there is 0.18 %, so the DAC keeps its headroom. Where VB_IN followed VCC, the miss was at
  tt_hot_hv (0.959 V); there it is now 0.916 V, and 0.942 V at ss_hot_hv.
- The full scale's move over VDD12 at the two slow, cold corners (crossed-fs-supply). There the
  DAC's on-switches, driven from VDD12 = 1.08 V, sit at the edge of saturation, so the unit
  sources' Vds follows VDD12 more than the replica's does. With VB_IN no longer fed from VCC the
  move over VCC is 0.24 % at most.
