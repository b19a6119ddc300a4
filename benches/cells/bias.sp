bias_ref alone: IREF into lna_core's mirror reference branch after EN rises
.option method=gear

.param ten=10u

* SUPPLIES
* VREG ramps up with the cell held off, then EN rises over 5 ns. The run
* starts from discharged nodes (uic), as at power-up, because the all-zero
* operating point drives the HBT self-heating into NaN.
vreg vreg 0 pwl(0 0 5u {vreg})
ven en 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
vgainb gainb 0 0

xbias vreg 0 en iref idet gainb bias_ref

* MIRROR REFERENCE BRANCH
* As in lna_core: cascode QRC on the divider's L2A, reference unit QR with
* its emitter resistor RER and base resistor RBR with CFF across it, helper
* QH (4 units) from IREF to the feed, the bleeder on the feed and CREF on IREF.
viref_meter iref iref_load 0
xqrc iref_load l2a ref_col 0 npn13G2 Nx=1
xqr ref_col ref_base ref_emit 0 npn13G2 Nx=1
xrer ref_emit 0 0 rsil w=2.222e-6 l=4.43e-6 m=1 b=0
xrbr feed ref_base 0 rppd w=0.5e-6 l=521e-6 m=1 b=0
xcff ref_base feed cap_cmim w=10e-6 l=10e-6 m=1
xqh1 helper_col iref_load feed 0 npn13G2 Nx=1
xqh2 helper_col iref_load feed 0 npn13G2 Nx=1
xqh3 helper_col iref_load feed 0 npn13G2 Nx=1
xqh4 helper_col iref_load feed 0 npn13G2 Nx=1
xrbleed feed 0 0 rhigh w=1e-6 l=21.9e-6 m=1 b=0
xrcb1 vreg l2a 0 rppd w=2e-6 l=3e-6 m=1 b=0
xrcb2 l2a helper_col 0 rppd w=2e-6 l=1.71e-6 m=1 b=0
xrcb3 helper_col 0 0 rppd w=2e-6 l=10.85e-6 m=1 b=0
xcref iref_load 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

* DETECTOR REFERENCE DIODE
xmdiode idet idet 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.control
tran 10n 30.5u 0 100n uic
meas tran iref find i(viref_meter) at=30u
let iref_ua = iref * 1e6
print iref_ua
.endc
.end
