detector slope into the tester load through test_mux
.option method=gear reltol=1e-4 warn=1 maxwarns=20

.param freq=2.44e9
* RFOUT over EMF for 50 ohm into 50 ohm || 150 fF || about 100 fF of detector
.param rf_ratio=0.4977
.param start=2300n dwell=150n edge=3n

* SUPPLIES
* The rail ramps over 1 us, still faster than the regulator's soft start.
* A 20 ns ramp takes the followers past 1.6 V VCE while their bases charge.
Vreg vreg_src 0 PWL(0 0 1u 2.2)
Rreg vreg_src vreg_l 1
Lreg vreg_l vreg 10n
Creg vreg 0 200p
Vdd vdd_src 0 PWL(0 0 1u {vdd})
Rdd vdd_src vdd_l 1
Ldd vdd_l vdd 10n
Cdd vdd 0 20p
Idet vreg idet PWL(0 0 200n 0 1u 20u)

* CONTROLS
Ven en 0 PWL(0 0 1u {vdd})
Vtest test 0 PWL(0 0 2000n 0 2002n {vdd})

* RF SOURCE
Venv env 0 PWL(0 0
+ {start} 0 {start+edge} {0.063/rf_ratio}
+ {start+dwell} {0.063/rf_ratio} {start+dwell+edge} {0.079/rf_ratio}
+ {start+2*dwell} {0.079/rf_ratio} {start+2*dwell+edge} {0.100/rf_ratio}
+ {start+3*dwell} {0.100/rf_ratio} {start+3*dwell+edge} {0.126/rf_ratio}
+ {start+4*dwell} {0.126/rf_ratio} {start+4*dwell+edge} {0.158/rf_ratio}
+ {start+5*dwell} {0.158/rf_ratio} {start+5*dwell+edge} {0.200/rf_ratio})
Brf rf_src 0 V = v(env)*sin(2*pi*freq*time)
Rsrc rf_src rfout 50
Rmix rfout 0 50
Cmix rfout 0 150f

* CELLS
Xdet vreg 0 rfout idet det rep detector
Xmux vdd 0 en test det rep atest en gainb test_mux
Rtester atest 0 1Meg
Ctester atest 0 20p

.save v(atest) v(det) v(rep) v(rfout)

.control
tran 5p 3200n 0 10p

* NO-RF LEVELS
meas tran rep_level avg v(atest) from=1990n to=2000n
meas tran det_level avg v(atest) from=2290n to=2300n
let rep_minus_det_mv = 1000*(rep_level - det_level)
let atest_norf_v = det_level

* RF LEVELS
* Drift compares the last five RF periods of a level with the five that open its last 10 ns.
let dwell = 150n
let window = 2.049n
let level_end = 2300n + dwell
let previous = det_level
let slope_min_mv_db = 1e3
let drift_max_mv = 0
let n = 1
repeat 6
  let last_start = level_end - 10n
  let late_start = level_end - window
  let early_end = last_start + window
  meas tran level avg v(atest) from=$&last_start to=$&level_end
  meas tran late avg v(atest) from=$&late_start to=$&level_end
  meas tran early avg v(atest) from=$&last_start to=$&early_end
  meas tran peak max v(rfout) from=$&last_start to=$&level_end
  let rise_mv = 1000*(level - det_level)
  let drift_mv = 1000*abs(late - early)
  let peak_mv = 1000*peak
  echo "level$&n rfout_peak_mv = $&peak_mv atest_rise_mv = $&rise_mv drift_mv = $&drift_mv"
  if n > 1
    let step_mv_db = 1000*(level - previous)/2
    echo "step$&n slope_mv_db = $&step_mv_db"
    if step_mv_db < slope_min_mv_db
      let slope_min_mv_db = step_mv_db
    end
  end
  if drift_mv > drift_max_mv
    let drift_max_mv = drift_mv
  end
  let previous = level
  let level_end = level_end + dwell
  let n = n + 1
end

print atest_norf_v
print rep_minus_det_mv
print slope_min_mv_db
print drift_max_mv
.endc
.end
