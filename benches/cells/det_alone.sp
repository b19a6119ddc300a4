detector alone: DET slope over six RF levels at RFOUT, 2 dB apart
.option method=gear

* The rail and IDET are the corner's own: VREG from {vreg}, and the IDET
* that bias_ref gives at that rail (benches/blocks/bias_ref_dc.sp: 14.2 uA at
* ss_cold and 2.09 V, 20.1 uA at tt and 2.2 V, 26.6 uA at ff_hot and 2.31 V).
.param rail={vreg}
.param first_mv={rfout_mv}
.param idet_ref={rail < 2.15 ? 14.2u : rail > 2.25 ? 26.6u : 20.1u}

* Each level lasts 305 carrier cycles (125 ns) and starts at a zero crossing.
* The source is set from RFOUT's ratio to the open-circuit EMF with the loads
* and the detector's input (0.4977); the slope itself is taken against RFOUT's
* measured fundamental, so that ratio only places the first level.
.param freq=2.44e9 dwell=125n rf_ratio=0.4977
.param emf0={first_mv * 1e-3 / rf_ratio}

* SUPPLY
vreg vreg 0 {rail}

* IDET FROM A MIRROR
* A 1:1 sg13_hv_pmos mirror from the rail, fed by a bench reference current.
iref pgate 0 {idet_ref}
xpref pgate pgate vreg vreg sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpout mirror pgate vreg vreg sg13_hv_pmos w=16u l=2u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
videt mirror idet 0

* RF SOURCE AND LOADS
benv env 0 v = emf0 * pwr(10, floor(time / dwell) * 2 / 20)
brf emf 0 v = v(env) * sin(2 * pi * freq * time)
rsrc emf rfout 50
rmixer rfout 0 50
cmixer rfout 0 150f

xdut vreg 0 rfout idet det rep detector
rdet det 0 1meg
cdet det 0 20p
rrep rep 0 1meg
crep rep 0 20p

.save v(rfout) v(det) i(videt)

.control
tran 1p 750n 0 20p

meas tran idet_a avg i(videt) from=0 to=5n
let idet_ua = 1e6*idet_a

* LEVELS
* Each level is read over its last 24 carrier cycles: DET as the mean, RFOUT
* as the amplitude of its fundamental.
let period = 1/2.44e9
let window = 24*period
let dwell = 125n
let cosine = v(rfout)*cos(2*pi*2.44e9*time)
let sine = v(rfout)*sin(2*pi*2.44e9*time)
let slope_min_mv_db = 1e3
let drift_max_mv = 0
let previous_det = 0
let previous_db = 0
let n = 1
repeat 6
  let level_end = n*dwell
  let level_start = level_end - window
  let level_middle = level_end - window/2
  meas tran det_level avg v(det) from=$&level_start to=$&level_end
  meas tran det_early avg v(det) from=$&level_start to=$&level_middle
  meas tran det_late avg v(det) from=$&level_middle to=$&level_end
  meas tran in_phase integ cosine from=$&level_start to=$&level_end
  meas tran quadrature integ sine from=$&level_start to=$&level_end
  let rfout_mv = 2e3*sqrt(in_phase^2 + quadrature^2)/window
  let rfout_db = 20*log10(rfout_mv)
  let det_mv = 1e3*det_level
  let drift_mv = 1e3*abs(det_late - det_early)
  if drift_mv > drift_max_mv
    let drift_max_mv = drift_mv
  end
  echo "level$&n rfout_mv = $&rfout_mv det_mv = $&det_mv"
  if n > 1
    let step_mv_db = (det_mv - previous_det)/(rfout_db - previous_db)
    echo "step$&n slope_mv_db = $&step_mv_db"
    if step_mv_db < slope_min_mv_db
      let slope_min_mv_db = step_mv_db
    end
  end
  if n = 1
    let rfout_first_mv = rfout_mv
  end
  let previous_det = det_mv
  let previous_db = rfout_db
  let n = n + 1
end

print idet_ua
print rfout_first_mv
print slope_min_mv_db
print drift_max_mv
.endc
.end
