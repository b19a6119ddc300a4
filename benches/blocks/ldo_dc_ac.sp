ldo operating point, rejection and loop margins
.param iload=6.2m
.option method=gear reltol=1e-4
.csparam iload_level={iload}
.save v(vdd) v(vreg) i(vsup) v(fb) i(vloop)

* SUPPLY, REFERENCE AND ENABLE
Vsup vs 0 dc {vdd} ac 0 pwl(0 0 1u 0 11u {vdd})
Rsup vs vs1 1
Lsup vs1 vdd 10n
Vref vr 0 {vref}
Rref vr vref 1k
Ren vdd en 10k

xldo vdd 0 vref en vreg fb fbd ldo
vloop fb fbd 0 ac 0

* LOAD
* The load profile is in volts for amperes. It fades out below 0.3 V so that the ramp never drives the rail negative.
Vprofile profile 0 dc {iload} pwl(0 {iload} 40u {iload} 40.1u 3m 60u 3m 60.1u 9m)
Bload vreg 0 i={v(profile)*(1-exp(-max(v(vreg),0)/0.1))}
Cload vreg 0 20p
Iinj 0 fb dc 0 ac 0

.control
* levels from a transient after the supply ramp
tran 10n 80u
meas tran vreg_v avg v(vreg) from=35u to=40u
meas tran isup avg i(vsup) from=35u to=40u
meas tran vreg_3ma_v avg v(vreg) from=55u to=60u
meas tran vreg_9ma_v avg v(vreg) from=75u to=80u
let iq_ma = (-isup - $&iload_level)*1e3
print iq_ma

* rejection at the nominal load
op
alter vsup acmag=1
ac dec 20 1k 100Meg
let psrr = db(v(vdd)/v(vreg))
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_10m_db find psrr at=10Meg
alter vsup acmag=0

* loop gain by double injection at Vloop, over load current and capacitance
set pm_least = 180
set gm_least = 100
foreach load 3m 6.2m 9m
  foreach cap 20p 50p
    alter vprofile dc = $load
    alter cload = $cap
    op
    alter vloop acmag=1
    alter iinj acmag=0
    ac dec 40 1k 1G
    let v1 = v(fb)
    let i1 = i(vloop)
    set voltage_run = $curplot
    alter vloop acmag=0
    alter iinj acmag=1
    ac dec 40 1k 1G
    let v1 = {$voltage_run}.v1
    let i1 = {$voltage_run}.i1
    let i2 = i(vloop)
    let v2 = v(fb)
    let loop = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac fc when loop_db=0
    meas ac ph_fc find loop_ph when loop_db=0
    meas ac gm_case find loop_db when loop_ph=-180
    let pm_case = 180 + ph_fc
    let gm_case = -gm_case
    echo "load $load cap $cap fc $&fc pm $&pm_case gm $&gm_case"
    if pm_case < $pm_least
      set pm_least = "$&pm_case"
    end
    if gm_case < $gm_least
      set gm_least = "$&gm_case"
    end
  end
end
echo "pm_deg = $pm_least"
echo "gm_db = $gm_least"
.endc
.end
