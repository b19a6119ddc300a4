SPELT falling GAIN edge with steps short enough for a 3 GHz oscillation, no RF
.include cells/spelt.spice
* The trapezoidal rule, which does not damp a ring as gear does, and steps of
* at most 10 ps, about 30 a cycle at 3 GHz. The gain_switch bench's steps grow
* to 10 ns and cannot show an oscillation at RF; with MRD's gate on gser a run
* like this one found a 35 ns burst at 3.05 GHz after GAIN fell
* (runs/step_control.txt).
.option method=trap
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12

xdut vdd 0 vref en test gain rfin rfout atest spelt

* SUPPLY AND CONTROL
* The part starts settled in high gain at the operating point. GAIN falls at
* 20 ns in 5 ns through the pin's 1 kohm, and the run holds low gain for
* 880 ns, while the core's bias ramps down and MBC and MRD follow gclamp.
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 pwl(0 {vdd} 20n {vdd} 25n 0)
rgain gain_src gain 1k

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(rfout) v(xdut.vreg) v(xdut.l3b) v(xdut.iref) v(xdut.det) v(xdut.rep)
.save v(xdut.xcore.col1) v(xdut.xcore.emit1) v(xdut.xcore.feed) v(xdut.xcore.helper_col) v(xdut.xcore.ref_col) v(xdut.xcore.ref_emit)
.save v(xdut.xbias.base) v(xdut.xbias.collb) v(xdut.xbias.emitb)

.control
tran 5p 900n 0 10p

* RFOUT, greatest magnitude after the edge (a few millivolts of step, or an
* oscillation)
let rfout_abs = abs(v(rfout))
meas tran rfout_peak_v max rfout_abs from=25n to=900n
let rfout_peak_mv = rfout_peak_v*1e3
print rfout_peak_mv

* EVERY HBT
let vce_q1 = v(xdut.xcore.col1) - v(xdut.xcore.emit1)
let vce_q2 = v(xdut.l3b) - v(xdut.xcore.col1)
let vce_qrc = v(xdut.iref) - v(xdut.xcore.ref_col)
let vce_qr = v(xdut.xcore.ref_col) - v(xdut.xcore.ref_emit)
let vce_qh = v(xdut.xcore.helper_col) - v(xdut.xcore.feed)
let vce_bias_unit = v(xdut.xbias.base)
let vce_bias_octal = v(xdut.xbias.collb) - v(xdut.xbias.emitb)
let vce_det = v(xdut.vreg) - v(xdut.det)
let vce_rep = v(xdut.vreg) - v(xdut.rep)
meas tran q1_v max vce_q1
meas tran q2_v max vce_q2
meas tran qrc_v max vce_qrc
meas tran qr_v max vce_qr
meas tran qh_v max vce_qh
meas tran bias_unit_v max vce_bias_unit
meas tran bias_octal_v max vce_bias_octal
meas tran det_v max vce_det
meas tran rep_v max vce_rep
let vce_max_v = q1_v
if q2_v > vce_max_v
  let vce_max_v = q2_v
end
if qrc_v > vce_max_v
  let vce_max_v = qrc_v
end
if qr_v > vce_max_v
  let vce_max_v = qr_v
end
if qh_v > vce_max_v
  let vce_max_v = qh_v
end
if bias_unit_v > vce_max_v
  let vce_max_v = bias_unit_v
end
if bias_octal_v > vce_max_v
  let vce_max_v = bias_octal_v
end
if det_v > vce_max_v
  let vce_max_v = det_v
end
if rep_v > vce_max_v
  let vce_max_v = rep_v
end
print vce_max_v
.endc
.end
