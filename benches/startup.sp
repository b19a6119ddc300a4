SPELT start-up: supply ramp with EN high, then EN low and high again
.include cells/spelt.spice
.option method=gear

xdut vdd 0 vref en test gain rfin rfout atest spelt

* SUPPLY AND CONTROL
* VDD ramps in 10 us with EN following it. EN then falls at 40 us and stays
* low for 40 us, so the rail is fully discharged, and rises again at 80 us.
vsup sup 0 pwl(0 0 1u 0 11u {vdd})
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 pwl(0 0 1u 0 11u {vref})
rvref vref_src vref 1k
ven en_src 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 40.001u 0 80u 0 80.001u {vdd})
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

.save v(vdd) v(xdut.vreg)
.save v(xdut.xcore.emit1) v(r3_copy)

* Q1 CURRENT SENSE
* The drawn core keeps no device names, so Q1's current is read from the drop
* on R3. A copy of R3 at the same current density gives its resistance at
* this corner and temperature.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.control
tran 20n 110u uic
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
let vreg = v(xdut.vreg)

* supply ramp start
meas tran vreg_v find vreg at=31u
meas tran vreg_peak_v max vreg from=0 to=40u
meas tran ic1_a find ic1 at=31u
let ic1_ma = ic1_a*1e3
print ic1_ma

* EN start with the supply up
meas tran vreg_off_v find vreg at=79.9u
meas tran vreg_v find vreg at=100u
meas tran vreg_peak_v max vreg from=80u to=110u
meas tran ic1_a find ic1 at=100u
let ic1_ma = ic1_a*1e3
print ic1_ma

wrdata startup.txt vreg ic1
.endc
.end
