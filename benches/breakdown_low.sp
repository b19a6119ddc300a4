SPELT HBT collector-emitter voltages during a -10 dBm burst in low gain
.include cells/spelt.spice
.option method=gear warn=1
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12
* The truncation-error floor on charge at three times ngspice's 1e-14 C, as
* in the gain switching bench: at the default, with the core off, the step
* control chattered at about 11 GHz and 1 uV and took 4 ps steps, over three
* times the points of this run.
.option chgtol=3e-14

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

* SUPPLY AND CONTROL
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 0
rgain gain_src gain 1k

* SOURCE AND LOADS
* 0.2 V open circuit behind 50 ohm is -10 dBm available. The burst ramps up
* over 200 ns and holds to 600 ns. With the core off the bypass carries it, so
* the run ends with the hold.
bsource src 0 v = 0.2*sin(2*pi*2.44e9*time) * min(time/200n, 1)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(xdut.vreg) v(xdut.l3b) v(xdut.iref) v(xdut.det) v(xdut.rep)
.save v(xdut.xcore.col1) v(xdut.xcore.emit1) v(xdut.xcore.feed) v(xdut.xcore.helper_col) v(xdut.xcore.ref_col) v(xdut.xcore.ref_emit)
.save v(xdut.xbias.base) v(xdut.xbias.collb) v(xdut.xbias.emitb)

.control
* The step is capped at 20 ps, about 20 points a cycle, as in the high-gain run.
tran 10p 600n 0 20p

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
