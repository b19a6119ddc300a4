ldo start-up on the supply ramp and on EN with the supply up
.param iload=6.2m
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}
.save v(vdd1) v(vreg1) v(vdd2) v(en2) v(vreg2)

* SUPPLY RAMP WITH EN TIED TO VDD
Vsup1 vs1 0 pwl(0 0 1u 0 11u {vdd})
Rsup1 vs1 vs1a 1
Lsup1 vs1a vdd1 10n
Vref1 vr1 0 {vref}
Rref1 vr1 vref1 1k
Ren1 vdd1 en1 10k
xsupply vdd1 0 vref1 en1 vreg1 fb1 fbd1 ldo
vloop1 fb1 fbd1 0
Bload1 vreg1 0 i={iload*(1-exp(-max(v(vreg1),0)/0.1))}
Cload1 vreg1 0 20p

* EN LOW, THEN HIGH WITH THE SUPPLY UP
* The load is off while EN is low, as the rest of the macro is, so that the discharge path alone empties the rail.
Vsup2 vs2 0 pwl(0 0 1u 0 11u {vdd})
Rsup2 vs2 vs2a 1
Lsup2 vs2a vdd2 10n
Vref2 vr2 0 {vref}
Rref2 vr2 vref2 1k
Ven2 ven2 0 pwl(0 0 1u 0 11u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd})
Ren2 ven2 en2 1k
xenable vdd2 0 vref2 en2 vreg2 fb2 fbd2 ldo
vloop2 fb2 fbd2 0
Vprofile2 profile2 0 pwl(0 {iload} 30u {iload} 30.001u 0 40u 0 40.001u {iload})
Bload2 vreg2 0 i={v(profile2)*(1-exp(-max(v(vreg2),0)/0.1))}
Cload2 vreg2 0 20p

.tran 2n 70u 0 5n
.control
run

* supply ramp, timed from VDD at 90 %
meas tran t90 when v(vdd1)=$&vdd_level*0.9 rise=1
meas tran ramp_final_v avg v(vreg1) from=65u to=70u
meas tran ramp_rail_v find v(vreg1) at=31u
meas tran ramp_peak_v max v(vreg1) from=0 to=70u
let band1 = abs(v(vreg1) - ramp_final_v) - 0.01*ramp_final_v
meas tran ramp_out when band1=0 fall=last
let ramp_settle_us = (ramp_out - t90)*1e6
print ramp_settle_us

* EN low, then EN start timed from the EN edge
meas tran off_cross when v(vreg2)=0.1 fall=1 from=30u
let off_us = (off_cross - 30u)*1e6
print off_us
meas tran off_v find v(vreg2) at=39.99u
meas tran en_final_v avg v(vreg2) from=65u to=70u
meas tran en_rail_v find v(vreg2) at=60u
meas tran en_peak_v max v(vreg2) from=40u to=70u
let band2 = abs(v(vreg2) - en_final_v) - 0.01*en_final_v
meas tran en_out when band2=0 fall=last
let en_settle_us = (en_out - 40u)*1e6
print en_settle_us

let vreg_peak_v = max(ramp_peak_v, en_peak_v)
let settle_us = max(ramp_settle_us, en_settle_us)
print vreg_peak_v settle_us
.endc
.end
