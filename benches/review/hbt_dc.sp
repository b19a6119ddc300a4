SPELT DC collector-emitter voltage of every HBT, rail at 2.09 and 2.31 V
.include cells/spelt.spice
.option method=gear warn=1

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

* SUPPLY AND CONTROL
* VREF is scaled so that the LDO holds the rail at each end of its range.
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

* TERMINATIONS AND LOADS
rs rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
foreach rail 2.09 2.31
  alter vvref dc = $rail*1.2/2.2
  op
  let vreg_v = v(xdut.vreg)
  let vce_q1 = v(xdut.xcore.col1) - v(xdut.xcore.emit1)
  let vce_q2 = v(xdut.l3b) - v(xdut.xcore.col1)
  let vce_qrc = v(xdut.iref) - v(xdut.xcore.ref_col)
  let vce_qr = v(xdut.xcore.ref_col) - v(xdut.xcore.ref_emit)
  let vce_qh = v(xdut.xcore.helper_col) - v(xdut.xcore.feed)
  let vce_bias_unit = v(xdut.xbias.base)
  let vce_bias_octal = v(xdut.xbias.collb) - v(xdut.xbias.emitb)
  let vce_det = v(xdut.vreg) - v(xdut.det)
  let vce_rep = v(xdut.vreg) - v(xdut.rep)
  print vreg_v vce_q1 vce_q2 vce_qrc vce_qr vce_qh vce_bias_unit vce_bias_octal vce_det vce_rep
end
.endc
.end
