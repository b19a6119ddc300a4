test_mux on-resistance across the follower level range
.option method=gear reltol=1e-4 warn=1 maxwarns=20

* Each path carries 10 uA, so the drop over it gives the on-resistance.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtest test 0 {vdd}
Vtest_low test_low 0 0
Vlevel level 0 1.2
Xdet vdd 0 en test level level atest en gainb test_mux
Isink atest 0 10u
Xrep vdd 0 en test_low level level atest_rep en gainb_rep test_mux
Isink_rep atest_rep 0 10u

.control
dc Vlevel 0.9 1.6 0.02
let ron_det = (v(level) - v(atest))/10u
let ron_rep = (v(level) - v(atest_rep))/10u
let ron_det_max_ohm = vecmax(ron_det)
let ron_rep_max_ohm = vecmax(ron_rep)
meas dc ron_det_1v2 find ron_det at=1.2
meas dc ron_rep_1v2 find ron_rep at=1.2
print ron_det_max_ohm
print ron_rep_max_ohm
.endc
.end
