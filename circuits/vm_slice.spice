* vm_slice -- one Gilbert stage of noon-vector with its 6-bit current-steering DAC (the drawn core,
* used twice: I and Q). Architecture, blocks, item 2; design review R1, R3, R4, R5.
*
*   IN_P/IN_N  -> main pair (emitters E_P/E_N leave the cell for the lumped Le to TAIL)
*              -> replica dummy pair (emitters ED_P/ED_N, Le to TAILD, cascode base on VQON)
*   quad over the main pair: SGN_P high steers IN_P's collector to OUT_P (sign +), SGN_N high to OUT_N.
*   DAC: unit sources (gate VBN) -> switch pair (D to the main side, D# to the dummy side)
*        -> one cascode on each output (gate VBC) -> TAIL / TAILD. Keep-alive of 1/4 LSB on each
*        output, through its cascode, so an idle TAIL never floats (R3).
* Full scale 63 LSB, 4.1 mA at GT mid-scale at tt (LSB 65 uA); main + dummy current is constant (R5).
.subckt vm_slice IN_P IN_N E_P E_N ED_P ED_N TAIL TAILD OUT_P OUT_N SGN_P SGN_N D5 D4 D3 D2 D1 D0
+ VBN VBC VQON VCC VDD12 VSS

* ---- main input pair: four Nx=1 instances a side, not m= copies, so the kit's 10 % area draw per
* device averages to 5 % (R1). 0.5 mA an instance at full scale: fT 240 GHz, well under the
* 2.2 mA of peak fT, and gm.w.Le = 0.5 with Le = 40 pH (architecture, decision c).
xq1a cp IN_P E_P VSS npn13G2 Nx=1
xq1b cp IN_P E_P VSS npn13G2 Nx=1
xq1c cp IN_P E_P VSS npn13G2 Nx=1
xq1d cp IN_P E_P VSS npn13G2 Nx=1
xq2a cn IN_N E_N VSS npn13G2 Nx=1
xq2b cn IN_N E_N VSS npn13G2 Nx=1
xq2c cn IN_N E_N VSS npn13G2 Nx=1
xq2d cn IN_N E_N VSS npn13G2 Nx=1

* ---- sign quad: four instances each (R1). Bases on the sign driver's levels (on = VQON,
* off >= 300 mV lower), so the on device passes the pair's current and the off one is cut.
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

* ---- replica dummy pair (R5): the same four instances a side, its own Le (ED_P/ED_N to TAILD),
* and a cascode of the quad's size with its base on VQON, so its collector sits where the main
* pair's does and its input admittance is the main pair's at the same current. Its current is
* dumped to VCC.
xq7a dcp IN_P ED_P VSS npn13G2 Nx=1
xq7b dcp IN_P ED_P VSS npn13G2 Nx=1
xq7c dcp IN_P ED_P VSS npn13G2 Nx=1
xq7d dcp IN_P ED_P VSS npn13G2 Nx=1
xq8a dcn IN_N ED_N VSS npn13G2 Nx=1
xq8b dcn IN_N ED_N VSS npn13G2 Nx=1
xq8c dcn IN_N ED_N VSS npn13G2 Nx=1
xq8d dcn IN_N ED_N VSS npn13G2 Nx=1
* cascodes: eight instances a side, as the two quad devices on each main collector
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

* ---- 6-bit binary DAC. Unit source W = 4 um, L = 0.5 um: an LSB of 65 uA at tt and 46 uA at
* ss_cold (IREF is PTAT), with VBN 0.50 and 0.53 V (oppoint bench); L = 0.5 um for matching and
* output resistance
* (its DNL under mismatch is not simulated yet: the model's step rows are pending).
* One device a bit, width scaled, fingers scaled, so each bit draws its own mismatch (kit notes).
xms0 s0 VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xms1 s1 VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xms2 s2 VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
xms3 s3 VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
xms4 s4 VBN VSS VSS sg13_lv_nmos w=64u l=0.5u ng=16
xms5 s5 VBN VSS VSS sg13_lv_nmos w=128u l=0.5u ng=32
* keep-alive, 1/4 LSB each side (R3): a quarter-width unit, always on, into each cascode source
xmka xa VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmkb xb VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* switch pairs: minimum L, 2.5 um per LSB. Gates swing 0 to VDD12; the on switch sits in triode
* under the cascode, so the unit source keeps Vds = XA less 35 mV (ff_cold) to 167 mV (ss_hot) at
* full scale (oppoint bench; R4: headroom from the gate).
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

* output cascodes, one a side: 5 mA at most (GT = 31, tt), W = 160 um (the MSB switch's width twice
* over), L = 0.13 um. Gate VBC from vm_bias's diode puts XA 0.37-0.52 V: the sources' Vds.
xmca TAIL VBC xa VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmcb TAILD VBC xb VSS sg13_lv_nmos w=160u l=0.13u ng=32

* switch drivers: D# for the dummy side from an inverter on VDD12, scaled with the bit's switch width
xmi0n gb0 D0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi0p gb0 D0 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi1n gb1 D1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi1p gb1 D1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi2n gb2 D2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi2p gb2 D2 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmi3n gb3 D3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmi3p gb3 D3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u
xmi4n gb4 D4 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmi4p gb4 D4 VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u
xmi5n gb5 D5 VSS VSS sg13_lv_nmos w=8u l=0.13u
xmi5p gb5 D5 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u
* the main side's gates come through two inverters, so a D pin sees one small gate and the main
* switch is driven as hard as the dummy's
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
xmk3p ga3 gx3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u
xmj4n gx4 D4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmj4p gx4 D4 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
xmk4n ga4 gx4 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmk4p ga4 gx4 VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u
xmj5n gx5 D5 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmj5p gx5 D5 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u
xmk5n ga5 gx5 VSS VSS sg13_lv_nmos w=8u l=0.13u
xmk5p ga5 gx5 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u
.ends vm_slice
