SPELT supply current in normal mode, after the supply ramp
.include cells/spelt.spice
.option method=gear

xdut vdd 0 vref en test gain rfin rfout atest spelt

* SUPPLY AND CONTROL
* The pin ramps from 0 to vdd in 10 us; EN and VREF follow as on the board.
vsup sup 0 pwl(0 0 1u 0 11u {vdd})
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 pwl(0 0 1u 0 11u {vref})
rvref vref_src vref 1k
ren vdd en 10k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(vdd) v(xdut.vreg) i(vsup)
.control
tran 20n 40u uic
meas tran vreg_v avg v(xdut.vreg) from=35u to=40u
meas tran isup avg i(vsup) from=35u to=40u
let idd_ma = -isup*1e3
print idd_ma
.endc
.end
