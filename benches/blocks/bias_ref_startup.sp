bias_ref start-up on a VREG ramp and on EN

.param vreg=2.2 ramp=10u vhigh={vdd}
.param tenoff={ramp+40u} tenon={ramp+60u} tstop={ramp+100u}
.option method=gear reltol=1e-4

* SUPPLIES
vreg vreg_src 0 pwl(0 0 {ramp} {vreg})
rreg vreg_src vreg 10
ven en_src 0 pwl(0 0 1u {vhigh} {tenoff} {vhigh} {tenoff+0.2u} 0 {tenon} 0 {tenon+0.2u} {vhigh})
ren en_src en 1k

* LOADS
* Two diode-connected units stand in for the LNA mirror reference (two VBE).
viref iref iref_s 0
xq1 iref_s iref_s iref_m 0 npn13G2 Nx=1
xq2 iref_m iref_m 0 0 npn13G2 Nx=1
videt idet idet_s 0
xmd idet_s idet_s 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

x1 vreg 0 en iref idet 0 bias_ref

* Every tran starts from discharged nodes (uic), as at power-up.
.control
set start_worst = 0
set restart_worst = 0

* RAMPS
foreach r 2 10 100
  alterparam ramp={$r * 1e-6}
  reset
  let tstop = ($r + 100) * 1e-6
  let tsettle = ($r + 39) * 1e-6
  let tdown = ($r + 40) * 1e-6
  let tenable = ($r + 50) * 1e-6
  tran 20n $&tstop uic

  meas tran t_rail when v(vreg)=2.09 rise=1
  meas tran iref_end find i(viref) at=$&tsettle
  let low = 0.98 * iref_end
  let high = 1.02 * iref_end
  let t_low = 1
  let t_high = 0
  meas tran t_low when i(viref)=$&low cross=last from=0 to=$&tdown
  meas tran iref_peak max i(viref) from=0 to=$&tdown
  if iref_peak > high
    meas tran t_high when i(viref)=$&high cross=last from=0 to=$&tdown
  end
  let overshoot = 100 * (iref_peak / iref_end - 1)
  let start = (max(t_low, t_high) - t_rail) * 1e6

  meas tran t_enable when v(en)=1.5 rise=2
  let t_back = 1
  meas tran t_back when i(viref)=$&low cross=last from=$&tenable to=$&tstop
  let restart = (t_back - t_enable) * 1e6

  let vce_pair = v(x1.collb) - v(x1.emitb)
  meas tran vce_peak max vce_pair
  meas tran vbe_peak max v(x1.base)

  let iref_end_ma = iref_end * 1e3
  echo iref_end_ma_$r = "$&iref_end_ma"
  echo start_us_$r = "$&start"
  echo restart_us_$r = "$&restart"
  echo overshoot_pct_$r = "$&overshoot"
  echo vce_peak_$r = "$&vce_peak"
  echo vbe_peak_$r = "$&vbe_peak"
  let worst = $start_worst
  if start > worst
    set start_worst = "$&start"
  end
  let worst = $restart_worst
  if restart > worst
    set restart_worst = "$&restart"
  end
end
* LOW RAIL
* The rail settles at 2.09 V less the source drop, so time runs from 2.05 V.
alterparam vreg=2.09
alterparam ramp=10e-6
reset
tran 20n 110u uic
meas tran t_rail when v(vreg)=2.05 rise=1
meas tran iref_end find i(viref) at=49u
let low = 0.98 * iref_end
let t_low = 1
meas tran t_low when i(viref)=$&low cross=last from=0 to=50u
let start = (t_low - t_rail) * 1e6
let iref_end_ma = iref_end * 1e3
echo iref_end_ma_low_rail = "$&iref_end_ma"
echo start_us_low_rail = "$&start"

* Zero means IREF had settled before VREG reached 2.09 V.
echo start_us = $start_worst
echo restart_us = $restart_worst
.endc
.end
