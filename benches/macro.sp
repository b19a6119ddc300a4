SPELT whole macro, -40 dBm tone at 2.44 GHz, normal mode
.include cells/spelt.spice
.option method=gear
* ngspice's default solver: under KLU the operating point failed every gmin
* and source step at some corners once the detector's base divider changed,
* however the nodesets were set.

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
* 6.325 mV open-circuit amplitude behind 50 ohm is -40 dBm available.
vs src 0 dc 0 sin(0 6.325m 2.44e9)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(src) v(rfout) v(xdut.vreg)
.control
op
print v(xdut.vreg)
tran 2p 25n
meas tran vreg_v avg v(xdut.vreg) from=15n to=25n
wrdata macro.txt v(src) v(rfout)
.endc
.end
