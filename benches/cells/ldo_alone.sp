ldo alone: rejection from VDD to VREG with a kit load of 10 pF and 7 mA
.option method=gear

xldo vdd 0 vref en vreg fb fbd ldo
vloop fb fbd 0
.nodeset v(vreg)=2.2

* SUPPLY, REFERENCE AND ENABLE
vsup sup 0 dc {vdd} ac 1
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en 0 {vdd}

* LOAD
* 8 um of rppd keeps 7 mA at 0.9 mA per um, under the kit's 1.2 mA per um.
xcload vreg 0 cap_cmim w=81.65u l=81.65u m=1
vmeter vreg load 0
xrload load 0 0 rppd w=8u l=9.4u m=1 b=0

.control
op
let iload_ma = i(vmeter)*1e3
print v(vreg) iload_ma
ac dec 20 1e3 1e9
let rejection_db = db(v(vdd)/v(vreg))
meas ac psrr_10m_db find rejection_db at=10e6
.endc
.end
