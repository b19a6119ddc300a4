SPELT noise contributions at 2.44 GHz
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
* The source resistor is noiseless and its 290 K noise is added in the formula,
* because this ngspice takes a resistor's temp= as 27 C plus that value.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rmixer rfout 0 50 noisy=0
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
* The summary lists every device's share of the output noise
noise v(rfout) vs lin 1 2.44e9 2.44e9 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
print all
.endc
.end
