test_mux alone: on-resistance of the selected path into the tester's load
.option method=gear warn=1 maxwarns=20

* A 10 uA probe sink and the tester's 1 Mohm and 20 pF load on each ATEST.
* The path's resistance is the drop from the selected input to ATEST over the
* current that its own input source delivers, so the load's share is counted.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgain gain 0 {vdd}
Vhigh test_high 0 {vdd}
Vlow test_low 0 0
Vlevel level 0 1.3
Vidle idle 0 1.3

* DET SELECTED
Vdet_meter level det 0
Xdet vdd 0 en test_high det idle atest_det gain gainb_det test_mux
Rload_det atest_det 0 1Meg
Cload_det atest_det 0 20p
Iprobe_det atest_det 0 10u

* REP SELECTED
Vrep_meter level rep 0
Xrep vdd 0 en test_low idle rep atest_rep gain gainb_rep test_mux
Rload_rep atest_rep 0 1Meg
Cload_rep atest_rep 0 20p
Iprobe_rep atest_rep 0 10u

.control
dc Vlevel 0.8 1.8 0.01
let ron_det = (v(det) - v(atest_det)) / i(Vdet_meter)
let ron_rep = (v(rep) - v(atest_rep)) / i(Vrep_meter)
let ron_det_max_ohm = vecmax(ron_det)
let ron_rep_max_ohm = vecmax(ron_rep)
let ron_max_ohm = ron_det_max_ohm
if ron_rep_max_ohm > ron_det_max_ohm
  let ron_max_ohm = ron_rep_max_ohm
end
print ron_det_max_ohm ron_rep_max_ohm ron_max_ohm
.endc
.end
