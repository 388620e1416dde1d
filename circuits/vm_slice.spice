* vm_slice: Gilbert stage with its 6-bit DAC
.subckt vm_slice IN_P IN_N E_P E_N ED_P ED_N TAIL TAILD OUT_P OUT_N SGN_P SGN_N D5 D4 D3 D2 D1 D0
+ VBN VBC VQON BL_P BL_N PD VCC VDD12 VSS

* input pair
* Four Nx = 1 instances a side, not m copies, so the kit's 10 % area draw per device averages.
* 0.5 mA an instance at full scale: fT 240 GHz, and gm.w.Le about 0.5 with Le = 40 pH.
xq1a cp IN_P E_P VSS npn13G2 Nx=1
xq1b cp IN_P E_P VSS npn13G2 Nx=1
xq1c cp IN_P E_P VSS npn13G2 Nx=1
xq1d cp IN_P E_P VSS npn13G2 Nx=1
xq2a cn IN_N E_N VSS npn13G2 Nx=1
xq2b cn IN_N E_N VSS npn13G2 Nx=1
xq2c cn IN_N E_N VSS npn13G2 Nx=1
xq2d cn IN_N E_N VSS npn13G2 Nx=1

* sign quad
* Bases at VQON (on) or at least 300 mV lower (off); SGN_P high steers cp to OUT_P.
xq3a OUT_P SGN_P cp VSS npn13G2 Nx=1
xq3b OUT_P SGN_P cp VSS npn13G2 Nx=1
xq3c OUT_P SGN_P cp VSS npn13G2 Nx=1
xq3d OUT_P SGN_P cp VSS npn13G2 Nx=1
xq4a OUT_N SGN_N cp VSS npn13G2 Nx=1
xq4b OUT_N SGN_N cp VSS npn13G2 Nx=1
xq4c OUT_N SGN_N cp VSS npn13G2 Nx=1
xq4d OUT_N SGN_N cp VSS npn13G2 Nx=1
xq5a OUT_N SGN_P cn VSS npn13G2 Nx=1
xq5b OUT_N SGN_P cn VSS npn13G2 Nx=1
xq5c OUT_N SGN_P cn VSS npn13G2 Nx=1
xq5d OUT_N SGN_P cn VSS npn13G2 Nx=1
xq6a OUT_P SGN_N cn VSS npn13G2 Nx=1
xq6b OUT_P SGN_N cn VSS npn13G2 Nx=1
xq6c OUT_P SGN_N cn VSS npn13G2 Nx=1
xq6d OUT_P SGN_N cn VSS npn13G2 Nx=1

* quad bleed
* About 0.5 mA from each pair collector keeps every on quad device at 0.1 mA or more at code 0, so
* its fT stays far above the band. The sink is the bias's npn at BL, cut in PD, with BL's shunt to
* VCC; this resistor keeps their capacitance off cp and drops 0.5 V, so the sink's base-collector
* is forward by 0.17 V at most (ss_hot) and its Vce stays under 1.5 V at 3.3 V (rules bench, CI run
* of commit 97bd4db).
xrbp cp BL_P VSS rppd w=1u l=3.2u
xrbn cn BL_N VSS rppd w=1u l=3.2u

* replica pair
* It takes the DAC's complementary current, so the network's load and the supply current do not
* move with the code. Its cascodes, the size of the two quad devices on a main collector, have
* their bases on VQON, so dcp and dcn sit where cp and cn do; their current goes to VCC.
xq7a dcp IN_P ED_P VSS npn13G2 Nx=1
xq7b dcp IN_P ED_P VSS npn13G2 Nx=1
xq7c dcp IN_P ED_P VSS npn13G2 Nx=1
xq7d dcp IN_P ED_P VSS npn13G2 Nx=1
xq8a dcn IN_N ED_N VSS npn13G2 Nx=1
xq8b dcn IN_N ED_N VSS npn13G2 Nx=1
xq8c dcn IN_N ED_N VSS npn13G2 Nx=1
xq8d dcn IN_N ED_N VSS npn13G2 Nx=1
xq9a VCC VQON dcp VSS npn13G2 Nx=1
xq9b VCC VQON dcp VSS npn13G2 Nx=1
xq9c VCC VQON dcp VSS npn13G2 Nx=1
xq9d VCC VQON dcp VSS npn13G2 Nx=1
xq9e VCC VQON dcp VSS npn13G2 Nx=1
xq9f VCC VQON dcp VSS npn13G2 Nx=1
xq9g VCC VQON dcp VSS npn13G2 Nx=1
xq9h VCC VQON dcp VSS npn13G2 Nx=1
xq10a VCC VQON dcn VSS npn13G2 Nx=1
xq10b VCC VQON dcn VSS npn13G2 Nx=1
xq10c VCC VQON dcn VSS npn13G2 Nx=1
xq10d VCC VQON dcn VSS npn13G2 Nx=1
xq10e VCC VQON dcn VSS npn13G2 Nx=1
xq10f VCC VQON dcn VSS npn13G2 Nx=1
xq10g VCC VQON dcn VSS npn13G2 Nx=1
xq10h VCC VQON dcn VSS npn13G2 Nx=1

* dummy cascode emitter shunts
* dcp to cp and dcn to cn, 18 kohm: in PD no current reaches either, so each follows its pair
* collector onto VCC, and down again when VCC falls. In operation the two sit within a Vbe
* difference, so by estimate under 10 uA flows. Tied to VCC, they lifted dcp at code 63, where the dummy pair
* carries only its keep-alive, and it stood 2.3 V (rules bench at ff_cold).
xrsdp dcp cp VSS rppd w=0.5u l=36u
xrsdn dcn cn VSS rppd w=0.5u l=36u

* unit sources
* A unit is 4 um x 0.5 um, one finger, drawn once for each unit in a common-centroid array:
* an LSB of 65 uA at tt and 46 uA at ss_cold (IREF is PTAT), VBN 0.50 and 0.53 V. L = 0.5 um for
* matching and output resistance. One device a bit, so each bit draws its own mismatch.
xms0 s0 VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xms1 s1 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xms2 s2 VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
xms3 s3 VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
xms4 s4 VBN VSS VSS sg13_lv_nmos w=64u l=0.5u ng=16
xms5 s5 VBN VSS VSS sg13_lv_nmos w=128u l=0.5u ng=32

* source-node pull-downs
* Gate on PD, which the bias raises while VDD12 is too low for the switch drivers: every switch is
* then off, and each holds its bit's source node at VSS. Off in operation, each leaks pA onto a node
* that carries 65 uA or more.
xmz0 s0 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmz1 s1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmz2 s2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmz3 s3 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmz4 s4 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmz5 s5 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* keep-alive
* A quarter-width unit, always on, into each cascode source, so an idle TAIL never floats.
xmka xa VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmkb xb VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* switch pairs
* Minimum L, 2.5 um a finger and a finger an LSB. The on switch sits in triode under the cascode,
* so the unit source keeps Vds = XA less 35 mV (ff_cold) to 167 mV (ss_hot) at full scale.
xmw0a xa ga0 s0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xmw0b xb gb0 s0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xmw1a xa ga1 s1 VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmw1b xb gb1 s1 VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmw2a xa ga2 s2 VSS sg13_lv_nmos w=10u l=0.13u ng=4
xmw2b xb gb2 s2 VSS sg13_lv_nmos w=10u l=0.13u ng=4
xmw3a xa ga3 s3 VSS sg13_lv_nmos w=20u l=0.13u ng=8
xmw3b xb gb3 s3 VSS sg13_lv_nmos w=20u l=0.13u ng=8
xmw4a xa ga4 s4 VSS sg13_lv_nmos w=40u l=0.13u ng=16
xmw4b xb gb4 s4 VSS sg13_lv_nmos w=40u l=0.13u ng=16
xmw5a xa ga5 s5 VSS sg13_lv_nmos w=80u l=0.13u ng=32
xmw5b xb gb5 s5 VSS sg13_lv_nmos w=80u l=0.13u ng=32

* output cascodes
* 5 mA at most (GT = 31, tt) through twice the MSB switch's width. VBC from the bias's diode puts
* XA at 0.37 to 0.52 V, the unit sources' Vds.
xmca TAIL VBC xa VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmcb TAILD VBC xb VSS sg13_lv_nmos w=160u l=0.13u ng=32

* dummy-side switch drivers
* One inverter on VDD12 from D, scaled with the bit's switch; fingers of at most 2 um.
xmi0n gb0 D0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi0p gb0 D0 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi1n gb1 D1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi1p gb1 D1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi2n gb2 D2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi2p gb2 D2 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi3n gb3 D3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmi3p gb3 D3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=2
xmi4n gb4 D4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmi4p gb4 D4 VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u ng=4
xmi5n gb5 D5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xmi5p gb5 D5 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=8

* main-side switch drivers
* Two inverters, so a D pin sees one small gate and the main switch is driven as hard as the dummy's.
xmj0n gx0 D0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj0p gx0 D0 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk0n ga0 gx0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmk0p ga0 gx0 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmj1n gx1 D1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj1p gx1 D1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk1n ga1 gx1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmk1p ga1 gx1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmj2n gx2 D2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj2p gx2 D2 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk2n ga2 gx2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmk2p ga2 gx2 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmj3n gx3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj3p gx3 D3 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk3n ga3 gx3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmk3p ga3 gx3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=2
xmj4n gx4 D4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj4p gx4 D4 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk4n ga4 gx4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmk4p ga4 gx4 VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u ng=4
xmj5n gx5 D5 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmj5p gx5 D5 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=2
xmk5n ga5 gx5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
xmk5p ga5 gx5 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=8
.ends vm_slice
