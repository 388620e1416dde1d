* hbt_vbc: onset of base-collector conduction in one npn13G2

* one device at about 0.5 mA, its collector moved against its base
xq c b e 0 npn13G2 Nx=1
vb b 0 {vdd/2}
vc c b 0
re e 0 {(vdd/2 - 0.85)/0.5m}

* sweep Vbc from -0.3 to +0.8 V at about 0.5 mA
.control
set num_threads=1
dc vc 0.3 -0.8 -0.01
let ib = -i(vb) + i(vc)
let ic = -i(vc)
let vbc = v(b) - v(c)
meas dc ic_zero find ic when vbc=0
meas dc ib_zero find ib when vbc=0
let icr = ic/ic_zero
let ibr = ib/ib_zero
meas dc vbc_ic_1pct_v find vbc when icr=0.99
meas dc vbc_ib_10pct_v find vbc when ibr=1.1
let icz = 1e3*ic_zero
echo "ic_at_zero_vbc_ma = $&icz"
.endc
.end
