SPELT whole macro, -40 dBm tone at 2.44 GHz, normal mode
.include cells/spelt.spice
.option method=gear
* KLU: with every cell extracted its factoring took a third of the time of
* the default solver on the macro bench, with the same steps.
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12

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
