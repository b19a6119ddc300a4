SPELT rail after the load release at the end of a -10 dBm burst, no RF
.include cells/spelt.spice
.option method=gear
.option klu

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

* LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* BURST CURRENT
* Q1's current less its settled 7.1 mA, as the breakdown bench's -10 dBm burst
* at ff_hot draws it (breakdown_trace, read from R3's drop in 10 ns means):
* 6.5 mA more while the burst holds, then, as the burst ends, Q1 is held off
* for about 50 ns by its base feed and draws 6.6 mA less. The RF itself is left
* out, so the rail's ripple is not in this run.
iburst xdut.vreg 0 pwl(0 0 1u 0 1.1u 5m 1.2u 8.3m 1.25u 6.5m 1.6u 6.5m 1.61u -6.2m 1.62u -6.9m
+ 1.64u -6.6m 1.655u -5.5m 1.675u -3.8m 1.695u -2.2m 1.715u -1.1m 1.735u -0.5m 1.765u -0.19m 1.8u -0.09m 2u 0)

.save v(xdut.vreg)

.control
tran 1n 4u 0 2n
meas tran vreg_before_v avg v(xdut.vreg) from=0.8u to=1u
meas tran vreg_burst_v avg v(xdut.vreg) from=1.5u to=1.6u
meas tran vreg_after_v max v(xdut.vreg) from=1.62u to=4u
meas tran vreg_after_time when v(xdut.vreg)=vreg_after_v
meas tran vreg_settled_v avg v(xdut.vreg) from=3.8u to=4u
.endc
.end
