* dut: the macro between its fixtures
* A deck includes fixture.sp, codebits.sp, this file and ../circuits/vm_top.spice, then places one
* vm_dut a state with the encoder's codes for it. xNAME.ci_code, cq_code, si_code, sq_code, qt_code
* and gt_code hold the numbers found on the pins. Its pins move only through alterparam and a reset.
* EN follows the vdd12 node through een, as if tied to VDD12; a deck can alter its gain to 0.
.subckt vm_dut vcc vdd12 sp sn outp outn si=0 sq=0 ci=0 cq=0 qt=8 gt=16 en=1
xsrc sp sn rfin_p rfin_n rfsrc
xtop rfin_p rfin_n outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
xload outp outn nextstage
iiref 0 iref {iref}
een en 0 vdd12 0 {en}
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si={si} sq={sq} ci={ci} cq={cq}
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt={qt} gt={gt}
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpcq cq_code cq5 cq4 cq3 cq2 cq1 cq0 codeprobe
xpsi si_code 0 0 0 0 0 si codeprobe
xpsq sq_code 0 0 0 0 0 sq codeprobe
xpqt qt_code 0 0 qt3 qt2 qt1 qt0 codeprobe
xpgt gt_code 0 gt4 gt3 gt2 gt1 gt0 codeprobe
.ends vm_dut
