bias_ref dc figures, compliance and temperature sweep

.param vreg=2.2 vhigh={vdd}
.option method=gear reltol=1e-4

* SUPPLIES
vreg vreg_src 0 pwl(0 0 5u {vreg})
rreg vreg_src vreg_l 1
lreg vreg_l vreg 10n
ven en_src 0 pwl(0 0 1u {vhigh} 80u {vhigh} 81u 0)
ren en_src en 1k

* LOADS
* Both loads hold their nominal level, then ramp over the compliance range
* (IREF 0.8 V to VREG - 0.2 V, IDET 0.6 to 1.3 V). IREF then goes on to
* VREG - 0.1 V to show the margin beyond the range.
viref iref 0 pwl(0 0 5u 1.75 40u 1.75 42u 0.8 45u 0.8 65u {vreg-0.2} 70u {vreg-0.1})
videt idet 0 pwl(0 0 5u 1.0 40u 1.0 42u 0.6 45u 0.6 65u 1.3)

x1 vreg 0 en iref idet 0 bias_ref

* Every tran starts from discharged nodes (uic), because the all-zero operating
* point drives the HBT self-heating into NaN and gmin stepping.
.control
set compliance_worst = 0

* RAIL LEVELS
foreach mv 2200 2090 2310
  alterparam vreg={$mv / 1000}
  reset
  tran 20n 95u uic

  meas tran iref find i(viref) at=39u
  meas tran idet find i(videt) at=39u
  meas tran isup find i(lreg) at=39u
  meas tran iref_max max i(viref) from=45u to=65u
  meas tran iref_min min i(viref) from=45u to=65u
  meas tran idet_max max i(videt) from=45u to=65u
  meas tran idet_min min i(videt) from=45u to=65u
  meas tran iref_150 find i(viref) at=67.5u
  meas tran iref_100 find i(viref) at=70u
  meas tran iref_offa find i(viref) at=95u
  meas tran idet_offa find i(videt) at=95u
  meas tran isup_offa find i(lreg) at=95u
  meas tran vcollb find v(x1.collb) at=39u
  meas tran vemitb find v(x1.emitb) at=39u
  meas tran vbase find v(x1.base) at=39u
  meas tran vcasc find v(x1.casc) at=39u
  meas tran vgatep find v(x1.gatep) at=39u
  meas tran vrail find v(vreg) at=39u

  let compliance = 100 * (iref_max - iref_min) / iref
  let worst = $compliance_worst
  if compliance > worst
    set compliance_worst = "$&compliance"
  end
  let idet_compliance = 100 * (idet_max - idet_min) / idet
  let loss_150 = 100 * (1 - iref_150 / iref)
  let loss_100 = 100 * (1 - iref_100 / iref)
  let iref_ma = iref * 1e3
  let idet_ua = idet * 1e6
  let iq_ma = (isup - iref - idet) * 1e3
  let iref_off_ua = abs(iref_offa) * 1e6
  let idet_off_ua = abs(idet_offa) * 1e6
  let supply_off_ua = isup_offa * 1e6
  let vce_pair = vcollb - vemitb
  let vsd_core = vrail - vcasc
  let vsg_core = vrail - vgatep
  if $mv = 2200
    print iref_ma idet_ua iq_ma iref_off_ua idet_off_ua supply_off_ua
  end
  echo compliance_pct_at_$mv = "$&compliance"
  echo idet_compliance_pct_at_$mv = "$&idet_compliance"
  echo iref_loss_pct_150mv_at_$mv = "$&loss_150"
  echo iref_loss_pct_100mv_at_$mv = "$&loss_100"
  echo iref_ma_at_$mv = "$&iref_ma"
  echo vce_pair_at_$mv = "$&vce_pair"
  echo vbe_unit_at_$mv = "$&vbase"
  echo vsd_core_at_$mv = "$&vsd_core"
  echo vsg_core_at_$mv = "$&vsg_core"
end
echo iref_compliance_pct = $compliance_worst

* TEMPERATURE SWEEP
* Results are kept in shell variables, because every tran opens a new plot.
alterparam vreg=2.2
set tc_worst = 0
foreach kelvin 300 233 263 328 358
  reset
  let celsius = $kelvin - 273
  option temp=$&celsius
  tran 20n 40u uic
  meas tran iref_t find i(viref) at=39u
  if $kelvin = 300
    set iref_room = "$&iref_t"
  end
  let deviation = 100 * abs((iref_t / ($kelvin + 0.15)) / ($iref_room / 300.15) - 1)
  let worst = $tc_worst
  if deviation > worst
    set tc_worst = "$&deviation"
  end
  let iref_t_ma = iref_t * 1e3
  echo iref_ma_kelvin_$kelvin = "$&iref_t_ma"
end
echo iref_tc_pct = $tc_worst
.endc
.end
