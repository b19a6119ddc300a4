SPELT HBT collector-emitter voltages during and after a -10 dBm burst
.include cells/spelt.spice
.option method=gear warn=1
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
* The bias and detector nodes too, as in the other whole-macro decks.
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76
.nodeset v(xdut.det)=1.19 v(xdut.rep)=1.19 v(xdut.xdet.bd)=2.0 v(xdut.xdet.br)=2.0 v(xdut.xdet.vb)=2.02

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
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* SOURCE AND LOADS
* 0.2 V open circuit behind 50 ohm is -10 dBm available. The burst ramps up
* over 200 ns, holds to 600 ns, ends within 20 ns, and the run goes on while
* the rectified bias and the rail recover.
bsource src 0 v = 0.2*sin(2*pi*2.44e9*time) * min(time/200n, 1)
+ * (time < 600n ? 1 : max(0, 1 - (time - 600n)/20n))
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(xdut.vreg) v(xdut.l3b) v(xdut.iref) v(xdut.det) v(xdut.rep)
.save v(xdut.xcore.col1) v(xdut.xcore.emit1) v(xdut.xcore.feed) v(xdut.xcore.helper_col) v(xdut.xcore.ref_col) v(xdut.xcore.ref_emit)
.save v(xdut.xbias.base) v(xdut.xbias.collb) v(xdut.xbias.emitb)
.save v(r3_copy)

* Q1 CURRENT SENSE
* Q1's mean current is read from the drop on R3, scaled by a copy of R3 at the
* same current density, because the drawn core keeps no device names.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.control
* The step is capped at 20 ps, about 20 points a cycle. Without the cap the
* solver stops on Q1's turn-off edge in the steady hold (347 ns at ff_hot),
* where the waveforms repeat from cycle to cycle.
tran 10p 1000n 0 20p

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

* AFTER THE BURST
meas tran q2_after_v max vce_q2 from=620n to=1000n
meas tran vreg_after_v max v(xdut.vreg) from=620n to=1000n
let ie1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
meas tran q1_burst_a avg ie1 from=500n to=600n
let q1_burst_ma = q1_burst_a*1e3
print q1_burst_ma
.endc
.end
