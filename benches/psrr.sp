SPELT rejection from the 3.3 V pin to the 2.2 V rail
.include cells/spelt.spice
.option method=gear

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

* SUPPLY AND CONTROL
vsup sup 0 dc {vdd} ac 1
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

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
op
print v(xdut.vreg)
ac dec 20 1e3 1e9
let rejection_db = db(v(vdd)/v(xdut.vreg))
meas ac psrr_100k_db find rejection_db at=100e3
meas ac psrr_10m_db find rejection_db at=10e6
meas ac psrr_worst_db min rejection_db from=1e3 to=100e6
wrdata psrr.txt rejection_db
.endc
.end
