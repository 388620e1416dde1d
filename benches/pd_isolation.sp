* pd_isolation: RFIN to RFOUT with EN low, 24 to 28 GHz
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}

* source, Vs = 1 V differential, and the macro in the reference state with EN low
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp outn vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq} en=0

.control
set num_threads=1

* run power-down over the band
* Nodes between devices that are off are held by leakage alone, and a gmin of 0.1 nS stands in for
* it, as in the supplies deck, so the solver reaches them.
option keepopinfo noopiter gmin=1e-10
ac lin 9 24e9 28e9
set acplot = $curplot

* print the supply current of that operating point, to show it is the power-down one
setplot previous
let ipd = -1e6*i(vcc)
echo "vcc_current_pd_ua = $&ipd"
setplot $acplot

* print the least isolation over the band, and that at 26 GHz
let gpd = db(2*(v(outp) - v(outn)))
let iso = -vecmax(gpd)
let iso26 = -gpd[4]
echo "pd_isolation_db = $&iso"
echo "pd_isolation_26_db = $&iso26"
.endc
.end
