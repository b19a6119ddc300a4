ldo load step from 9 mA to 4 mA and back
.option method=gear reltol=1e-4
.save v(vreg)

Vsup vs 0 pwl(0 0 1u 0 11u {vdd})
Rsup vs vs1 1
Lsup vs1 vdd 10n
Vref vr 0 {vref}
Rref vr vref 1k
Ren vdd en 10k

xldo vdd 0 vref en vreg fb fbd ldo
vloop fb fbd 0

* LOAD
* The load profile is in volts for amperes. It fades out below 0.3 V so that the ramp never drives the rail negative.
Vprofile profile 0 pwl(0 9m 30u 9m 30.01u 4m 40u 4m 40.01u 9m)
Bload vreg 0 i={v(profile)*(1-exp(-max(v(vreg),0)/0.1))}
Cload vreg 0 20p

.tran 1n 50u 25u 2n
.control
run
meas tran step_before_v avg v(vreg) from=28u to=30u
meas tran step_peak_v max v(vreg) from=30u to=40u
meas tran step_dip_v min v(vreg) from=40u to=50u
meas tran step_after_v avg v(vreg) from=48u to=50u
.endc
.end
