# Crossed corners

The locked corners move process, supply and temperature together. The crossed corners take those
extremes apart, inside the ranges the specification allows, to find a block that depends on one of
them alone. They live in `corners/crossed.toml`, which includes the sign-off configuration and adds
four corners. `make crossed` runs each block's shortest bench there, outside CI.

| corner | process (MOS, HBT) | res, cap | VCC | VDD12 | temperature | IREF |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, wcs | wcs, wcs | 3.3 V | 1.32 V | -40 C | 77.68 uA |
| ff_hot_lv | ff, bcs | bcs, bcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |
| ssdev_bcspass | ss, wcs | bcs, bcs | 2.7 V | 1.08 V | -40 C | 77.68 uA |
| ffdev_wcspass | ff, bcs | wcs, wcs | 2.7 V | 1.08 V | 85 C | 119.32 uA |

| block | bench | rows | result at the crossed corners |
|---|---|---|---|
| vm_qap | qtrange | qt_span_code1, qt_span_code14 | code 1: +10.5 to +13.8 deg, met. Code 14: -7.97 deg at ssdev_bcspass and -7.99 deg at ff_hot_lv, **missed** by 0.03 deg and less; -8.9 and -10.1 deg at the other two |
| vm_slice | headroom | dac_headroom | 0.09 to 0.17 %, met |
| vm_bias | rules | lv_rule, vce_rule, tail windows, network_load_phase, hbt_vbc_forward | all met; TAIL 0.830 V (ssdev_bcspass) to 0.936 V (ffdev_wcspass), the widest spread of any corner |
| vm_out | stab | buffer_stability | 3.7e-6 to 4.4e-6 (limit 0.1), met |

Every run is `make crossed` on the circuit of commit e0f79d6 (unchanged up to b42e67a), on
2026-12-20, with the drawn core's extracted netlist in both stages.

The QT span at code 14 is the only miss. Both corners that miss it have the fast passives (bcs),
whatever their transistors and temperature, and both with the slow passives meet it with 0.9 deg
or more to spare. It stays listed in `signoff/pending` (crossed-qt-span). A slightly larger Q-side
unit is the likely mend. It needs the network re-centred and the encoder's table regenerated, and
was not tried.
