* slice_sweep: I slice code sweep
* The whole macro at 26 GHz with the I slice stepped through codes 0 to 63 (sign positive, the Q slice
* at code 0, trim at mid-scale). Prints one line "gcode CODE RE IM" a code: the differential output
* per volt of the source's Vs/2, which tools/gen_table.py inverts into the encoder's table.
.include fixture.sp
.include codebits.sp
.include dut.sp
.include ../circuits/vm_top.spice
.param cinow=0
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
x0 vcc vdd12 sp sn outp outn vm_dut si=0 sq=0 ci={cinow} cq=0
.control
set num_threads=1

* sweep the code in one session
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam cinow = $c
  reset
  op
  let found = v(x0.ci_code)
  if found ne $c
    echo "error: code $c set, $&found found on the pins"
  end
  ac lin 1 26e9 26e9
  let gre = real(2*(v(outp) - v(outn)))
  let gim = imag(2*(v(outp) - v(outn)))
  echo "gcode $c $&gre $&gim"
end
let g63 = db(2*(v(outp) - v(outn)))
echo "g63_db = $&g63"
.endc
.end
