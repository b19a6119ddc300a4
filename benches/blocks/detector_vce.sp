detector follower VCE at the upper rail
.option method=gear reltol=1e-4 warn=1 maxwarns=20

.param rail=2.31 ramp=1u

* SUPPLIES
Vreg vreg_src 0 PWL(0 0 {ramp} {rail})
Rreg vreg_src vreg_l 1
Lreg vreg_l vreg 10n
Creg vreg 0 200p
Vdd vdd_src 0 PWL(0 0 {ramp} {vdd})
Rdd vdd_src vdd_l 1
Ldd vdd_l vdd 10n
Cdd vdd 0 20p
Idet vreg idet PWL(0 0 {0.2*ramp} 0 {ramp} 20u)

* CONTROLS
Ven en 0 PWL(0 0 {ramp} {vdd})
Vtest test 0 PWL(0 0 {ramp} {vdd})

* CELLS
Vrf rfout_src 0 0
Rsrc rfout_src rfout 25
Xdet vreg 0 rfout idet det rep detector
Xmux vdd 0 en test det rep atest en gainb test_mux
Rtester atest 0 1Meg
Ctester atest 0 20p

.save v(vreg) v(det) v(rep) v(idet) v(xdet.bd) v(xdet.br) v(xdet.vb) i(Vreg)

.control
tran 1n 3u 0 1n
let vce_det = v(vreg) - v(det)
let vce_rep = v(vreg) - v(rep)
meas tran vreg_v avg v(vreg) from=2.9u to=3u
meas tran det_v avg v(det) from=2.9u to=3u
meas tran rep_v avg v(rep) from=2.9u to=3u
meas tran base_v avg v(xdet.bd) from=2.9u to=3u
meas tran bias_v avg v(xdet.vb) from=2.9u to=3u
meas tran idet_v avg v(idet) from=2.9u to=3u
meas tran vce_det_peak max vce_det from=0 to=3u
meas tran vce_rep_peak max vce_rep from=0 to=3u
meas tran supply_a avg i(Vreg) from=2.9u to=3u
let vce_max_v = vreg_v - det_v
if vreg_v - rep_v > vce_max_v
  let vce_max_v = vreg_v - rep_v
end
let vce_ramp_max_v = vce_det_peak
if vce_rep_peak > vce_ramp_max_v
  let vce_ramp_max_v = vce_rep_peak
end
let vbe_v = base_v - det_v
let drop_v = vreg_v - bias_v
let vreg_current_ua = -1e6*supply_a
print vce_max_v
print vce_ramp_max_v
print det_v
print rep_v
print vbe_v
print drop_v
print idet_v
print vreg_current_ua
.endc
.end
