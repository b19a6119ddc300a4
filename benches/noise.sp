SPELT noise figure, 50 ohm source at 290 K
.include cells/spelt.spice
.option method=gear

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
* The bias nodes too: without them the operating point of some ladder values fails
* every gmin and source step.
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76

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
noise v(rfout) vs lin 9 2.402e9 2.48e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_db)
wrdata noise_band.txt nf_db
print nf_max_db

* LOW GAIN
alter vgain dc=0
noise v(rfout) vs lin 9 2.402e9 2.48e9
setplot noise3
let nf_low_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low_max_db = vecmax(nf_low_db)
wrdata noise_low_band.txt nf_low_db
print nf_low_max_db
.endc
.end
