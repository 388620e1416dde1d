* ac: least gain over the band
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.include ../build/codes/principal.inc
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
* source, Vs = 1 V differential
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
* principal states, codes from the encoder's Icarus run
x0 vcc vdd12 sp sn outp0 outn0 vm_dut si={st0_0_si} sq={st0_0_sq} ci={st0_0_ci} cq={st0_0_cq}
x16 vcc vdd12 sp sn outp16 outn16 vm_dut si={st16_0_si} sq={st16_0_sq} ci={st16_0_ci} cq={st16_0_cq}
x32 vcc vdd12 sp sn outp32 outn32 vm_dut si={st32_0_si} sq={st32_0_sq} ci={st32_0_ci} cq={st32_0_cq}
x48 vcc vdd12 sp sn outp48 outn48 vm_dut si={st48_0_si} sq={st48_0_sq} ci={st48_0_ci} cq={st48_0_cq}
x64 vcc vdd12 sp sn outp64 outn64 vm_dut si={st64_0_si} sq={st64_0_sq} ci={st64_0_ci} cq={st64_0_cq}
x80 vcc vdd12 sp sn outp80 outn80 vm_dut si={st80_0_si} sq={st80_0_sq} ci={st80_0_ci} cq={st80_0_cq}
x96 vcc vdd12 sp sn outp96 outn96 vm_dut si={st96_0_si} sq={st96_0_sq} ci={st96_0_ci} cq={st96_0_cq}
x112 vcc vdd12 sp sn outp112 outn112 vm_dut si={st112_0_si} sq={st112_0_sq} ci={st112_0_ci} cq={st112_0_cq}
.control
set num_threads=1

* find each state's least gain, 24 to 28 GHz in 0.5 GHz steps
* Skip the plain Newton attempt (noopiter), which fails before gmin stepping at every corner.
option keepopinfo noopiter
ac lin 9 24e9 28e9
set acplot = $curplot

* print the codes found on the pins
* Read them from the operating point that ac keeps, to avoid solving it a second time.
setplot previous
foreach p 0 16 32 48 64 80 96 112
  foreach c si sq ci cq
    let code = v(x{$p}.{$c}_code)
    echo "code_p{$p}_{$c} = $&code"
  end
end
setplot $acplot

* take the least of every state
let gmin = 1000
foreach p 0 16 32 48 64 80 96 112
  let g = db(2*(v(outp$p) - v(outn$p)))
  let gm = vecmin(g)
  echo "gain_min_p{$p}_db = $&gm"
  if gm < gmin
    let gmin = gm
  end
end
let g26 = db(2*(v(outp0) - v(outn0)))
let g26r = g26[4]
echo "gain_ref_26_db = $&g26r"
echo "gain_min_db = $&gmin"
.endc
.end
