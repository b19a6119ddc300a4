lna_core alone: S-parameters with its coils, biased by bias_ref on the same rail
.include cells/coil.spice
.include build/bias_ref.spice
.option method=gear

xcore vreg 0 iref rfin rfout l1a l1b l2a l2b l3b en 0 iref lna_core
xcoils l1a l1b l2a l2b vreg l3b lna_coils
.nodeset v(vreg)=2.2

* BIAS
* The detector's reference diode stands in for the detector on IDET.
xbias vreg 0 en iref idet 0 bias_ref
xmdiode idet idet 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* RAIL AND CONTROL
* The rail comes from a bench supply at the corner's end of the start-up window,
* through the LDO's output resistance and its 200 pF decoupling bank.
vreg_src reg_src 0 {vreg}
rreg reg_src reg_l 0.5
lreg reg_l vreg 1n
cdecouple vreg decouple 200p
rdecouple decouple 0 0.2
ven en_src 0 {vdd}
ren en_src en 1k

* RF PORTS AND LOAD
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cmixer rfout 0 150f

.control
op
let iref_headroom_v = v(vreg) - v(iref)
print v(vreg) v(iref) iref_headroom_v

sp lin 91 2.2e9 2.65e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_min_db min s21db from=2.402e9 to=2.48e9
meas sp s11_max_db max s11db from=2.402e9 to=2.48e9
.endc
.end
