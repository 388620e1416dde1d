* enable: the bias's enable detector swept on EN
* EN sweeps from 0 to VDD12 with VDD12 and VCC held. en_trip_v is the EN at which run crosses half
* of VBC; iref_move_mv the largest move of the IREF pin over the sweep from its value at EN = VDD12.
* The bias stands alone: its outputs drive only what their decoupling and replicas hold, and the
* bleed sinks draw from VCC.
.include ../circuits/vm_bias.spice

vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
ven en 0 {vdd12}
iiref 0 iref {iref}
.csparam envdd12 = {vdd12}
xb iref en 0 0 0 0 0 0 0 vbn_i vbn_q vbc vb_in vqon vcas sgn_ip sgn_in sgn_qp sgn_qn 0 0 0 0
+ vcc vcc vcc vcc vb_low v12low vcc vdd12 0 vm_bias

.control
set num_threads=1
op
let ir = v(iref)
let h = v(vbc)/2
set irun = $&ir
set half = $&h
* Nodes between devices that are off in power-down are held by leakage alone; a gmin of 0.1 nS
* stands in for it, as in the supplies deck. Without it the sweep's first point found no solution
* at ss_cold.
option gmin=1e-10
dc ven 0 $&envdd12 0.005
meas dc en_trip_v when v(xb.run)=$half
let irmove = abs(v(iref) - $irun)
let irmax = vecmax(irmove)*1000
echo "iref_move_mv = $&irmax"
.endc
.end
