* codebits: static logic levels on the code and trim pins
* Each pin is an ideal source at 0 or {vdd12}. Decks take the codes from an Icarus run of the
* encoder (build/codes/*.inc), never from a copied table, and never from a DC sweep through
* d_cosim, which sees no clock edge. Bit k of n is floor(n/2^k) - 2*floor(n/2^(k+1)), since
* ngspice's .param arithmetic has floor() but no modulo. Nothing checks the range: a code above it
* loses its high bits. Within one session, alterparam on a top-level .param that an instance
* passes (ci={cinow}), then reset, moves the levels; a number written in the instance stays.

.subckt codebits si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 si=0 sq=0 ci=0 cq=0
vsi  si  0 {vdd12*si}
vsq  sq  0 {vdd12*sq}
vci5 ci5 0 {vdd12*(floor(ci/32) - 2*floor(ci/64))}
vci4 ci4 0 {vdd12*(floor(ci/16) - 2*floor(ci/32))}
vci3 ci3 0 {vdd12*(floor(ci/8)  - 2*floor(ci/16))}
vci2 ci2 0 {vdd12*(floor(ci/4)  - 2*floor(ci/8))}
vci1 ci1 0 {vdd12*(floor(ci/2)  - 2*floor(ci/4))}
vci0 ci0 0 {vdd12*(floor(ci)    - 2*floor(ci/2))}
vcq5 cq5 0 {vdd12*(floor(cq/32) - 2*floor(cq/64))}
vcq4 cq4 0 {vdd12*(floor(cq/16) - 2*floor(cq/32))}
vcq3 cq3 0 {vdd12*(floor(cq/8)  - 2*floor(cq/16))}
vcq2 cq2 0 {vdd12*(floor(cq/4)  - 2*floor(cq/8))}
vcq1 cq1 0 {vdd12*(floor(cq/2)  - 2*floor(cq/4))}
vcq0 cq0 0 {vdd12*(floor(cq)    - 2*floor(cq/2))}
.ends codebits

.subckt trimbits qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 qt=0 gt=0
vqt3 qt3 0 {vdd12*(floor(qt/8)  - 2*floor(qt/16))}
vqt2 qt2 0 {vdd12*(floor(qt/4)  - 2*floor(qt/8))}
vqt1 qt1 0 {vdd12*(floor(qt/2)  - 2*floor(qt/4))}
vqt0 qt0 0 {vdd12*(floor(qt)    - 2*floor(qt/2))}
vgt4 gt4 0 {vdd12*(floor(gt/16) - 2*floor(gt/32))}
vgt3 gt3 0 {vdd12*(floor(gt/8)  - 2*floor(gt/16))}
vgt2 gt2 0 {vdd12*(floor(gt/4)  - 2*floor(gt/8))}
vgt1 gt1 0 {vdd12*(floor(gt/2)  - 2*floor(gt/4))}
vgt0 gt0 0 {vdd12*(floor(gt)    - 2*floor(gt/2))}
.ends trimbits

* codeprobe: the number found on the pins, for printing
* V(code) is the sum of 2^k over the bits above 0.5 V (below the lowest logic high, 1.08 V). Tie b5
* to 0 for a shorter code.
.subckt codeprobe code b5 b4 b3 b2 b1 b0
bcode code 0 v = 32*u(v(b5)-0.5) + 16*u(v(b4)-0.5) + 8*u(v(b3)-0.5) + 4*u(v(b2)-0.5) + 2*u(v(b1)-0.5) + u(v(b0)-0.5)
.ends codeprobe
