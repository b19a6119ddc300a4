SPELT gain of a -40 dBm tone against the integration method and step
.include cells/spelt.spice
.option method=gear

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

.save v(rfout)
.control
* The detector bench's step first, then a fine one and the trapezoidal rule
tran 15p 100n 0 15p
meas tran swing_gear_15p pp v(rfout) from=80n to=100n
let gain_gear_15p_db = 20*log10(swing_gear_15p/6.325m)
print gain_gear_15p_db

tran 2p 100n 0 2p
meas tran swing_gear_2p pp v(rfout) from=80n to=100n
let gain_gear_2p_db = 20*log10(swing_gear_2p/6.325m)
print gain_gear_2p_db

option method=trap
tran 15p 100n 0 15p
meas tran swing_trap_15p pp v(rfout) from=80n to=100n
let gain_trap_15p_db = 20*log10(swing_trap_15p/6.325m)
print gain_trap_15p_db

.endc
.end
