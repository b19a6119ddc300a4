SPELT power-up with no kick, Q1's current 10 us later
.include cells/spelt.spice
.option method=gear
.option klu
.option rshunt=1e12

xdut vdd 0 vref en test gain rfin rfout atest spelt

* SUPPLY AND CONTROL
* Every source rises from 0 in 10 ns and the run starts from that all-zero
* state, so no initial condition and no operating point kicks the bias loop.
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 pwl(0 0 10n {vref})
rvref vref_src vref 1k
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 pwl(0 0 10n {vdd})
rgain gain_src gain 1k

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* Q1 CURRENT SENSE
* From the drop on R3, scaled by a copy of R3 at the same current density.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.save v(xdut.xcore.emit1) v(r3_copy) v(rfout)

.control
* Steps of at most 0.25 ns resolve a limit cycle up to some 400 MHz.
tran 0.25n 11u 0 0.25n
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
meas tran ic1_max max ic1 from=10u to=11u
meas tran ic1_min min ic1 from=10u to=11u
meas tran ic1_avg avg ic1 from=10u to=11u
meas tran rfout_max max v(rfout) from=10u to=11u
meas tran rfout_min min v(rfout) from=10u to=11u
let ic1_swing_ua = (ic1_max - ic1_min)*1e6
let ic1_ma = ic1_avg*1e3
let rfout_swing_mv = (rfout_max - rfout_min)*1e3
print ic1_ma ic1_swing_ua rfout_swing_mv
.endc
.end
