* STAND-IN FOR TESTS ONLY: a behavioural vm_top for the trim procedure's tests; not the circuit.
* It has vm_top's ports. An RC low-pass (I) and a CR high-pass (Q) with their corner at 26 GHz give
* two paths of equal magnitude, 90 degrees apart there. B-sources weight them by the DC levels of
* the code pins; AC linearises them about the operating point, so each code acts as a gain.
*   gain of I (dB) = +imb/2 + G(gt)/2,  gain of Q (dB) = -imb/2 - G(gt)/2 + 0.01 (qt - 8)
*   G(g) = 0.11 (g - 16) - 0.0015 (g - 16)|g - 16|   (about +1.3 / -1.4 dB at the ends, compressive)
*   I phase turned by 0.2 (gt - 16) deg; Q phase by quad - 1.1 (qt - 8) - 0.01 (qt - 8)|qt - 8| deg
* imb (dB) and quad (deg) are the sample's raw imbalance and quadrature error: the including header
* sets standin_imb_db and standin_quad_deg, and a seeded draw adds standin_mm_db.
.param standin_mm_db = agauss(0, 0.05, 1)

.subckt vm_top RFIN_P RFIN_N RFOUT_P RFOUT_N SI SQ CI5 CI4 CI3 CI2 CI1 CI0 CQ5 CQ4 CQ3 CQ2 CQ1
+ CQ0 QT3 QT2 QT1 QT0 GT4 GT3 GT2 GT1 GT0 EN IREF VCC VDD12 VSS
rterm rfin_p rfin_n 100
riref iref vss 10k
* codes from the pin levels (pins at 0 or vdd12)
bci nci vss v = (32*v(ci5,vss)+16*v(ci4,vss)+8*v(ci3,vss)+4*v(ci2,vss)+2*v(ci1,vss)+v(ci0,vss))/v(vdd12,vss)
bcq ncq vss v = (32*v(cq5,vss)+16*v(cq4,vss)+8*v(cq3,vss)+4*v(cq2,vss)+2*v(cq1,vss)+v(cq0,vss))/v(vdd12,vss)
bgt ngt vss v = (16*v(gt4,vss)+8*v(gt3,vss)+4*v(gt2,vss)+2*v(gt1,vss)+v(gt0,vss))/v(vdd12,vss) - 16
bqt nqt vss v = (8*v(qt3,vss)+4*v(qt2,vss)+2*v(qt1,vss)+v(qt0,vss))/v(vdd12,vss) - 8
bsi nsi vss v = 1 - 2*v(si,vss)/v(vdd12,vss)
bsq nsq vss v = 1 - 2*v(sq,vss)/v(vdd12,vss)
* gains (linear) and phase turns (rad) of the two paths
bgi ngi vss v = pow(10, ({standin_imb_db} + {standin_mm_db} + 0.11*v(ngt) - 0.0015*v(ngt)*abs(v(ngt)))/40)
bgq ngq vss v = pow(10, (-{standin_imb_db} - {standin_mm_db} - 0.11*v(ngt) + 0.0015*v(ngt)*abs(v(ngt)))/40 + 0.01*v(nqt)/20)
bti nti vss v = 0.2*v(ngt)*3.14159265/180
btq ntq vss v = ({standin_quad_deg} - 1.1*v(nqt) - 0.01*v(nqt)*abs(v(nqt)))*3.14159265/180
* the paths: 100 ohm, 61.213 fF -> corner at 26 GHz
bin vin vss v = v(rfin_p,rfin_n)
rlp vin ilp 100
clp ilp vss 61.213f
chp vin qhp 61.213f
rhp qhp vss 100
bi ni vss v = v(ngi)*(cos(v(nti))*v(ilp) + sin(v(nti))*v(qhp))
bq nq vss v = v(ngq)*(cos(v(ntq))*v(qhp) - sin(v(ntq))*v(ilp))
* sum, weighted by the signed codes; sqrt(2) makes each full-scale path 0 dB at 26 GHz
bop rfout_p vss v = 1.5 + 0.5*1.41421356*(v(nsi)*v(nci)/63*v(ni) + v(nsq)*v(ncq)/63*v(nq))
bon rfout_n vss v = 1.5 - 0.5*1.41421356*(v(nsi)*v(nci)/63*v(ni) + v(nsq)*v(ncq)/63*v(nq))
rvcc vcc vss 1k
.ends vm_top
