SPELT gain switching with the supply up, no RF
.include cells/spelt.spice
.option method=gear
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12
* The truncation-error floor on charge at three times ngspice's 1e-14 C. At
* the default, with lna_core extracted and GAIN low, a chatter of about 1 uV
* at 11 GHz on the input network held every step near 4 ps, and IREF drifted
* 46 mV from its operating point in 40 ns with no input moving; an .ac run
* of the same netlist shows no resonance there, so the chatter is the step
* control's, not the circuit's. At 3e-14 C the RF-free run holds its
* operating point and takes steps of about 0.4 ns.
.option chgtol=3e-14

xdut vdd 0 vref en test gain rfin rfout atest spelt
* With no nodeset the operating point in low gain at ff_hot failed every gmin
* and source step under KLU; VREG and the detector's nodes, which low gain
* leaves biased, let it converge.
.nodeset v(xdut.vreg)=2.2
.nodeset v(xdut.det)=1.19 v(xdut.rep)=1.19 v(xdut.xdet.bd)=2.0 v(xdut.xdet.br)=2.0 v(xdut.xdet.vb)=2.02

* SUPPLY AND CONTROL
* The supply is up and the part settled in low gain at the operating point.
* GAIN rises at 2 us and falls again at 10 us, each edge in 5 ns through the
* pin's 1 kohm. The run is RF-free, so its steps stay long.
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 pwl(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0)
rgain gain_src gain 1k

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(vdd) v(xdut.vreg) i(vsup) v(xdut.l3b) v(xdut.iref) v(xdut.det) v(xdut.rep)
.save v(xdut.xcore.col1) v(xdut.xcore.emit1) v(xdut.xcore.feed) v(xdut.xcore.helper_col) v(xdut.xcore.ref_col) v(xdut.xcore.ref_emit)
.save v(xdut.xbias.base) v(xdut.xbias.collb) v(xdut.xbias.emitb)
.save v(r3_copy)

* Q1 CURRENT SENSE
* Read from the drop on R3 and a copy of R3 at the same current density,
* because the drawn core keeps no device names.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.control
tran 10n 14u
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
let vreg = v(xdut.vreg)

* BOTH EDGES
meas tran vreg_min_v min vreg from=0 to=14u
meas tran vreg_max_v max vreg from=0 to=14u

let vce_q1 = v(xdut.xcore.col1) - v(xdut.xcore.emit1)
let vce_q2 = v(xdut.l3b) - v(xdut.xcore.col1)
let vce_qrc = v(xdut.iref) - v(xdut.xcore.ref_col)
let vce_qr = v(xdut.xcore.ref_col) - v(xdut.xcore.ref_emit)
let vce_qh = v(xdut.xcore.helper_col) - v(xdut.xcore.feed)
let vce_bias_unit = v(xdut.xbias.base)
let vce_bias_octal = v(xdut.xbias.collb) - v(xdut.xbias.emitb)
let vce_det = v(xdut.vreg) - v(xdut.det)
let vce_rep = v(xdut.vreg) - v(xdut.rep)
meas tran q1_v max vce_q1 from=0 to=14u
meas tran q2_v max vce_q2 from=0 to=14u
meas tran qrc_v max vce_qrc from=0 to=14u
meas tran qr_v max vce_qr from=0 to=14u
meas tran qh_v max vce_qh from=0 to=14u
meas tran bias_unit_v max vce_bias_unit from=0 to=14u
meas tran bias_octal_v max vce_bias_octal from=0 to=14u
meas tran det_v max vce_det from=0 to=14u
meas tran rep_v max vce_rep from=0 to=14u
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

* EACH MODE, SETTLED
meas tran ic1_low_a avg ic1 from=1u to=2u
meas tran ic1_high_a avg ic1 from=9u to=10u
meas tran isup_low avg i(vsup) from=1u to=2u
meas tran isup_high avg i(vsup) from=9u to=10u
let ic1_high_ma = ic1_high_a*1e3
let ic1_low_ma = ic1_low_a*1e3
let idd_low_ma = -isup_low*1e3
let idd_high_ma = -isup_high*1e3
print ic1_high_ma ic1_low_ma idd_low_ma idd_high_ma

wrdata gain_switch.txt ic1
.endc
.end
