SPELT replica and detector levels at the test pin with no RF
.include cells/spelt.spice
.option method=gear warn=1

xdut vdd 0 vref en test rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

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
