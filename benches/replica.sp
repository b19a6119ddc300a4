SPELT replica and detector levels at the test pin with no RF
.include cells/spelt.spice
.option method=gear warn=1

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
* The core's typical levels as well: from VREG's alone the operating point of
* one mismatch sample diverged (NaN in an HBT's self-heating) after MRD's gate
* moved to gclamp.
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76

* SUPPLY AND CONTROL
* TEST is low (replica) to 300 ns and high (detector) after, and each level
* is read 300 ns after a change of TEST, as the tester does.
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 pwl(0 0 300n 0 310n {vdd})
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* SOURCE AND LOADS
rs rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(atest) v(xdut.vreg)
.control
tran 1n 610n
meas tran replica_v avg v(atest) from=290n to=300n
meas tran detector_v avg v(atest) from=600n to=610n
let offset_mv = abs(replica_v - detector_v)*1e3
print offset_mv
.endc
.end
