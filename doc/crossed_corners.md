# Crossed corners

The locked corners move process, supply and temperature together. The crossed corners take those
extremes apart, inside the ranges the specification allows, to find a block that depends on one of
them alone. They live in `corners/crossed.toml`, which includes the sign-off configuration and adds
six corners. `make crossed` runs each block's shortest bench there, outside CI.

| corner | process (MOS, HBT) | res, cap | VCC | VDD12 | temperature | IREF |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, wcs | wcs, wcs | 3.3 V | 1.32 V | -40 C | 77.68 uA |
| ff_hot_lv | ff, bcs | bcs, bcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |
| ssdev_bcspass | ss, wcs | bcs, bcs | 2.7 V | 1.08 V | -40 C | 77.68 uA |
| ffdev_wcspass | ff, bcs | wcs, wcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |
| tt_hot_hv | tt, typ | typ, typ | 3.3 V | 1.32 V | 85 C | 119.32 uA |
| ff_hot_hv | ff, bcs | bcs, bcs | 3.3 V | 1.32 V | 85 C | 119.32 uA |

tt_hot_hv and ff_hot_hv are the highest supply at the hottest temperature, where the old bias put
VBC over the lv rating. The sign-off configuration reaches the same crossing inside its own decks:
the rules and headroom benches repeat their operating point at 3.3 V, VDD12 1.32 V, 85 C and
IREF 119.32 uA with each locked corner's devices (rows lv_rule_crossing, vbc_crossing and
dac_headroom_crossing).

| block | bench | rows | result at the six crossed corners |
|---|---|---|---|
| vm_qap | qtrange | qt_span_code1, qt_span_code14 | code 1: +10.5 to +13.8 deg, met. Code 14: -7.98 deg at ssdev_bcspass and -7.99 deg at ff_hot_lv, **missed** by 0.02 deg and less; -8.5 to -10.1 deg at the other four |
| vm_slice | headroom | dac_headroom, dac_headroom_crossing, vbc_vcc, fs_vdd12, fs_vcc | droop 0.05 to 0.24 %, met; VBC moves under 0.1 uV over VCC; the full scale moves 1.27 % over VDD12 and 1.11 % over VCC at ssdev_bcspass and 1.24 and 1.05 % at ss_cold_hv, **over** the 1 % that the rows hold at tt, and 0.31 to 0.89 % at the other four |
| vm_bias | rules | lv_rule, vce_rule, tail windows, network_load_phase, hbt_vbc_forward, vbc_limit, the crossing rows | highest lv pair 1.32 V (VDD12 itself), VBC 1.06 to 1.27 V, Vce at most 1.43 V, Vbc at most 0.18 V, all met. TAIL 0.837 V (ssdev_bcspass) to 0.959 V (tt_hot_hv), **over** the 0.95 V window at tt_hot_hv |
| vm_out | stab | buffer_stability | 3.6e-6 to 5.2e-6 (limit 0.1), met |

Every run is `make crossed` on the circuit of commit d5d0385, on 2026-12-20, outside CI, with the
drawn core's extracted netlist in both stages.

Three figures miss at crossed corners, and each stays listed in `signoff/pending`:

- The QT span at code 14 (crossed-qt-span). Both corners that miss it have the fast passives
  (bcs), whatever their transistors and temperature, and both with the slow passives meet it with
  0.9 deg or more to spare. A slightly larger Q-side unit is the likely mend. It needs the network
  re-centred and the encoder's table regenerated, and was not tried.
- TAIL at tt_hot_hv (crossed-tail-window), 9 mV over its window. The droop there is 0.21 %, inside
  the 0.25 % the crossing row allows, so the DAC keeps its headroom. The cause was not looked into.
- The full scale's move over the supplies at the two slow, cold corners (crossed-fs-supply). There
  the DAC's on-switches, driven from VDD12 = 1.08 V, drop 0.17 V at full scale and sit at the edge
  of saturation (oppoint bench at ss_cold), so the unit sources' Vds follows VDD12 more than the
  replica's does.
