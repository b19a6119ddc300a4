SPELT small-signal S-parameters, 50 ohm ports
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

* RF PORTS AND LOADS
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
op
print v(xdut.vreg) v(xdut.iref)

sp lin 91 2.2e9 2.65e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_min_db min s21db from=2.402e9 to=2.48e9
meas sp s11_max_db max s11db from=2.402e9 to=2.48e9
let zin_mag = mag(50*(1+s_1_1)/(1-s_1_1))
meas sp zin_max max zin_mag from=2.2e9 to=2.65e9
meas sp zin_min min zin_mag from=2.2e9 to=2.65e9
let zin_flat_db = 20*log10(zin_max/zin_min)
print zin_flat_db
meas sp zin_band_max max zin_mag from=2.402e9 to=2.48e9
meas sp zin_band_min min zin_mag from=2.402e9 to=2.48e9
let zin_flat_band_db = 20*log10(zin_band_max/zin_band_min)
print zin_flat_band_db
wrdata sparam_band.txt s21db s11db zin_mag

* Rollett-free stability test: mu of the edge-of-unit-circle criterion
sp dec 40 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
print mu_min

* LOW GAIN
* The same sweeps with GAIN low. The step is taken point by point against the
* high-gain sweep, which stays in the first plot.
alter vgain dc=0
op
sp lin 91 2.2e9 2.65e9
let s21_low_db = db(s_2_1)
let s11_low_db = db(s_1_1)
let step_db = sp1.s21db - s21_low_db
meas sp s21_low_max_db max s21_low_db from=2.402e9 to=2.48e9
meas sp s11_low_max_db max s11_low_db from=2.402e9 to=2.48e9
meas sp gain_step_db min step_db from=2.402e9 to=2.48e9
wrdata sparam_low_band.txt s21_low_db s11_low_db

sp dec 40 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_low_min = vecmin(mu)
print mu_low_min
.endc
.end
