detector with a 1.0 V peak tone at RFOUT
.option method=gear reltol=1e-4 warn=1 maxwarns=20

.param freq=2.44e9
.param rf_ratio=0.4977
.param ramp=1u start=2000n

* SUPPLIES
Vreg vreg_src 0 PWL(0 0 {ramp} 2.31)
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

* RF SOURCE
Venv env 0 PWL(0 0 {start} 0 {start+20n} {1.0/rf_ratio})
Brf rf_src 0 V = v(env)*sin(2*pi*freq*time)
Rsrc rf_src rfout 50
Rmix rfout 0 50
Cmix rfout 0 150f

* CELLS
Xdet vreg 0 rfout idet det rep detector
Xmux vdd 0 en test det rep atest en gainb test_mux
Rtester atest 0 1Meg
Ctester atest 0 20p

.save v(vreg) v(rfout) v(det) v(rep) v(xdet.bd) v(xdet.br) v(atest)

.control
tran 5p 2500n 0 10p
let vce_det = v(vreg) - v(det)
let vce_rep = v(vreg) - v(rep)
let vbe_det = v(xdet.bd) - v(det)
let vbc_det = v(xdet.bd) - v(vreg)
meas tran vce_det_max max vce_det from=0 to=2500n
meas tran vce_rep_max max vce_rep from=0 to=2500n
meas tran vbe_det_min min vbe_det from=0 to=2500n
meas tran vbe_det_max max vbe_det from=0 to=2500n
meas tran vbc_det_max max vbc_det from=0 to=2500n
meas tran rfout_peak max v(rfout) from=2400n to=2500n
meas tran det_late avg v(det) from=2450n to=2500n
meas tran det_mid avg v(det) from=2350n to=2400n
let vce_max_v = vce_det_max
if vce_rep_max > vce_max_v
  let vce_max_v = vce_rep_max
end
let vbe_reverse_max_v = -vbe_det_min
let vbe_forward_max_v = vbe_det_max
let vbc_forward_max_v = vbc_det_max
let rfout_peak_v = rfout_peak
let det_shift_late_mv = 1000*(det_late - det_mid)
print vce_max_v
print vbe_reverse_max_v
print vbe_forward_max_v
print vbc_forward_max_v
print rfout_peak_v
print det_shift_late_mv
.endc
.end
