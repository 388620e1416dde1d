* qap: the quadrature network into its loads
* Source: the 100 ohm port, Vs = 1 V. Loads: each output pair drives one slice's main and replica
* input pairs, modelled below. Prints the I/Q phase and amplitude over the band at QT = 8, the level
* at each pair, the input return loss, the main/replica splits and the whole QT sweep.
.include fixture.sp

* One slice's input: main pair and dummy pair, bases on bp/bn. Each side of a pair is four npn13G2
* (Nx = 1) in parallel, emitters through Le = 40 pH (ind_q12) to the pair's tail. Collectors sit at
* an AC ground (the quad's emitters): a DC source. The tails are the DAC's outputs: ideal sources
* at the top level, so that a split is an alter.
.subckt qap_pairs bp bn col tail taild
xm1 col bp ep 0 npn13G2 Nx=1
xm2 col bp ep 0 npn13G2 Nx=1
xm3 col bp ep 0 npn13G2 Nx=1
xm4 col bp ep 0 npn13G2 Nx=1
xm5 col bn en 0 npn13G2 Nx=1
xm6 col bn en 0 npn13G2 Nx=1
xm7 col bn en 0 npn13G2 Nx=1
xm8 col bn en 0 npn13G2 Nx=1
xlep ep tail ind_q12 l=40p
xlen en tail ind_q12 l=40p
xd1 col bp edp 0 npn13G2 Nx=1
xd2 col bp edp 0 npn13G2 Nx=1
xd3 col bp edp 0 npn13G2 Nx=1
xd4 col bp edp 0 npn13G2 Nx=1
xd5 col bn edn 0 npn13G2 Nx=1
xd6 col bn edn 0 npn13G2 Nx=1
xd7 col bn edn 0 npn13G2 Nx=1
xd8 col bn edn 0 npn13G2 Nx=1
xldp edp taild ind_q12 l=40p
xldn edn taild ind_q12 l=40p
.ends qap_pairs

* VB_IN as vm_bias will set it (Vbe + 0.85 V): 1.8 V at -40 C, 1.7 V at 27 C, 1.6 V at 85 C.
bvbin vbin 0 v = 1.7 - 1.6e-3*(temper - 27)
vdd12 vdd12 0 {vdd12}
* pair collectors: the quad's emitters, about 1.6 V
vcol col 0 1.6

vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
xsrc sp sn rfp rfn rfsrc
xdut rfp rfn ip in qp qn vbin qt3 qt2 qt1 qt0 vdd12 0 vm_qap
xli ip in col tli tlid qap_pairs
xlq qp qn col tlq tlqd qap_pairs
* splits: main/dummy 4/0 to start; the idle side keeps the DAC's keep-alive (about 1/4 LSB, 16 uA)
iti tli 0 dc 4m
itid tlid 0 dc 16u
itq tlq 0 dc 4m
itqd tlqd 0 dc 16u
* trim code QT = 8
vqt3 qt3 0 dc {vdd12}
vqt2 qt2 0 dc 0
vqt1 qt1 0 dc 0
vqt0 qt0 0 dc 0

.control
set num_threads=1
* ---- operating point: bias of the outputs and of the switch nodes (lv limit 1.32 V) ----
op
let vout_dc = v(ip)
let vsw_max = vecmax(v(xdut.x0p))
let vbin_v = v(vbin)
echo "vb_in_v = $&vbin_v"
echo "out_dc_v = $&vout_dc"
echo "sw_node_v = $&vsw_max"
let vh12 = v(vdd12)
set vh = "$&vh12"
* ---- QT = 8, split 4/0: the figures over the band ----
ac lin 9 24g 28g
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let phd = 180/pi*cph(vq/vi)
let ampd = db(vq/vi)
let gid = db(vi/0.5)
let gqd = db(vq/0.5)
let vd = v(rfp) - v(rfn)
let zin = 100*vd/(1 - vd)
let rl = -db((zin - 100)/(zin + 100))
let iq_phase_24 = phd[0]
let iq_phase_26 = phd[4]
let iq_phase_28 = phd[8]
let iq_amp_24 = ampd[0]
let iq_amp_26 = ampd[4]
let iq_amp_28 = ampd[8]
let gain_i_db = gid[4]
let gain_q_db = gqd[4]
let rl_in_db = rl[4]
let qerr_max = vecmax(phd - 90)
let qerr_min = vecmin(phd - 90)
let amp_max = vecmax(ampd)
let amp_min = vecmin(ampd)
* peak differential voltage at each pair for -12 dBm available (Vs = 0.2245 V peak)
let lvl_i_mv = 1e3*0.2245/2*10^(gain_i_db/20)
let lvl_q_mv = 1e3*0.2245/2*10^(gain_q_db/20)
echo "iq_phase_24 = $&iq_phase_24"
echo "iq_phase_26 = $&iq_phase_26"
echo "iq_phase_28 = $&iq_phase_28"
echo "iq_amp_24 = $&iq_amp_24"
echo "iq_amp_26 = $&iq_amp_26"
echo "iq_amp_28 = $&iq_amp_28"
echo "qerr_max_deg = $&qerr_max"
echo "qerr_min_deg = $&qerr_min"
echo "iq_amp_max_db = $&amp_max"
echo "iq_amp_min_db = $&amp_min"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "level_i_mv = $&lvl_i_mv"
echo "level_q_mv = $&lvl_q_mv"
echo "rl_in_db = $&rl_in_db"
set ph26 = "$&iq_phase_26"
set am26 = "$&iq_amp_26"
* ---- splits 2/2 and 0/4 at QT = 8, 26 GHz: the load must not move with the code ----
alter iti dc = 2m
alter itid dc = 2m
alter itq dc = 2m
alter itqd dc = 2m
ac lin 1 26g 26g
let r = (v(qp) - v(qn))/(v(ip) - v(in))
let split22_dphase_deg = 180/pi*ph(r) - $ph26
let split22_damp_db = db(r) - $am26
echo "split22_dphase_deg = $&split22_dphase_deg"
echo "split22_damp_db = $&split22_damp_db"
alter iti dc = 16u
alter itid dc = 4m
alter itq dc = 16u
alter itqd dc = 4m
ac lin 1 26g 26g
let r = (v(qp) - v(qn))/(v(ip) - v(in))
let split04_dphase_deg = 180/pi*ph(r) - $ph26
let split04_damp_db = db(r) - $am26
echo "split04_dphase_deg = $&split04_dphase_deg"
echo "split04_damp_db = $&split04_damp_db"
alter iti dc = 4m
alter itid dc = 16u
alter itq dc = 4m
alter itqd dc = 16u
* ---- QT sweep 0..15 at 26 GHz, split 4/0 ----
set phlist = ( )
set amlist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kk = $k
  let g0 = $vh*(kk - 2*floor(kk/2))
  let g1 = $vh*(floor(kk/2) - 2*floor(kk/4))
  let g2 = $vh*(floor(kk/4) - 2*floor(kk/8))
  let g3 = $vh*floor(kk/8)
  alter vqt0 dc = $&g0
  alter vqt1 dc = $&g1
  alter vqt2 dc = $&g2
  alter vqt3 dc = $&g3
  ac lin 1 26g 26g
  let r = (v(qp) - v(qn))/(v(ip) - v(in))
* (stored with +1000: compose reads a list of negative numbers as one sum)
  let phk = 1000 + 180/pi*ph(r)
  let amk = 1000 + db(r)
  set phlist = ( $phlist "$&phk" )
  set amlist = ( $amlist "$&amk" )
end
compose phqt values $phlist
compose amqt values $amlist
let phqt = phqt - 1000
let amqt = amqt - 1000
let iq_phase_qt0 = phqt[0]
let iq_phase_qt15 = phqt[15]
let iq_amp_qt0 = amqt[0]
let iq_amp_qt15 = amqt[15]
let steps = phqt[0,14] - phqt[1,15]
let qt_step_min_deg = vecmin(steps)
let qt_step_max_deg = vecmax(steps)
echo "iq_phase_qt0 = $&iq_phase_qt0"
echo "iq_phase_qt15 = $&iq_phase_qt15"
echo "iq_amp_qt0 = $&iq_amp_qt0"
echo "iq_amp_qt15 = $&iq_amp_qt15"
echo "qt_step_min_deg = $&qt_step_min_deg"
echo "qt_step_max_deg = $&qt_step_max_deg"
print phqt amqt
.endc
.end
