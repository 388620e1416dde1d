* bare: the macro with its pins set and no load, for the zout and ports decks
* The 1 Gohm resistors only give the AC-coupled inputs a DC path.
.subckt vm_bare vcc vdd12 inp inn outp outn si=0 sq=0 ci=0 cq=0 qt=8 gt=16
xtop inp inn outp outn si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0
+ qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 en iref vcc vdd12 0 vm_top
iiref 0 iref {iref}
ven en 0 {vdd12}
rdcp inp 0 1g
rdcn inn 0 1g
xcodes si sq ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 codebits si={si} sq={sq} ci={ci} cq={cq}
xtrim qt3 qt2 qt1 qt0 gt4 gt3 gt2 gt1 gt0 trimbits qt={qt} gt={gt}
xpci ci_code ci5 ci4 ci3 ci2 ci1 ci0 codeprobe
xpcq cq_code cq5 cq4 cq3 cq2 cq1 cq0 codeprobe
xpsi si_code 0 0 0 0 0 si codeprobe
xpsq sq_code 0 0 0 0 0 sq codeprobe
.ends vm_bare
