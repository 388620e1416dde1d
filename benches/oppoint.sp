* oppoint: operating points the circuits' comments quote
* The macro at p = 0 (CI = 63, signs positive, QT at mid-scale) at GT = 0, 16 and 31. The I DAC's
* current is read through the Le's series resistance (2 pi 26 GHz x 40 pH / 12 = 0.5445 ohm),
* which carries it all at DC.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp0 outn0 vm_dut si=0 sq=0 ci=63 cq=0 gt=0
x16 vcc vdd12 sp sn outp16 outn16 vm_dut si=0 sq=0 ci=63 cq=0 gt=16
x31 vcc vdd12 sp sn outp31 outn31 vm_dut si=0 sq=0 ci=63 cq=0 gt=31
.control
set num_threads=1
op
foreach g 0 16 31
  let ifs = 1e3*(v(x{$g}.xtop.ei_p) + v(x{$g}.xtop.ei_n) - 2*v(x{$g}.xtop.tail_i))/0.5445
  echo "i_dac_fullscale_gt{$g}_ma = $&ifs"
end
let vgs_iref = v(x16.iref)
let vsg_pf = v(vcc) - v(x16.xtop.xbias.pf)
let vbn = v(x16.xtop.vbn_i)
let vbc = v(x16.xtop.vbc)
let xa = v(x16.xtop.xsi.xa)
let s5 = v(x16.xtop.xsi.s5)
let vbin = v(x16.xtop.vb_in)
let son = v(vcc) - v(x16.xtop.sgn_ip)
let swing = v(x16.xtop.sgn_ip) - v(x16.xtop.sgn_in)
let st = v(x16.xtop.xbias.xsdi.st)
let vrfout = v(outp16)
echo "vgs_iref_v = $&vgs_iref"
echo "vsg_pmos_mirror_v = $&vsg_pf"
echo "vbn_v = $&vbn"
echo "vbc_v = $&vbc"
let vec = v(x16.xtop.xbias.ec)
let vpc = v(x16.xtop.xbias.pc)
echo "ec_v = $&vec"
echo "pc_v = $&vpc"
echo "xa_v = $&xa"
echo "src_msb_vds_v = $&s5"
echo "vb_in_v = $&vbin"
echo "sgn_on_below_vcc_v = $&son"
echo "sgn_off_swing_v = $&swing"
echo "steering_source_v = $&st"
echo "rfout_dc_v = $&vrfout"
ac lin 9 24e9 28e9
let g = db(2*(v(outp16) - v(outn16)))
let g24 = g[0]
let g28 = g[8]
let gspan = vecmax(g) - vecmin(g)
echo "gain_24_db = $&g24"
echo "gain_28_db = $&g28"
echo "gain_band_span_db = $&gspan"
.endc
.end
