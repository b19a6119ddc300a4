test_mux in all four EN and TEST states with ATEST held at 0 V
.option method=gear reltol=1e-4 warn=1 maxwarns=20

.param det_dc=1.13 rep_dc=1.11 ramp=1u

* SUPPLIES
Vdd vdd_src 0 PWL(0 0 {ramp} {vdd})
Rdd vdd_src vdd_l 1
Ldd vdd_l vdd 10n
Cdd vdd 0 20p

* FOLLOWER LEVELS
Vdet det_src 0 PWL(0 0 {ramp} {det_dc})
Vdet_meter det_src det 0
Vrep rep_src 0 PWL(0 0 {ramp} {rep_dc})
Vrep_meter rep_src rep 0

* STATES, 500 ns each: EN low TEST low, EN low TEST high, EN high TEST low, EN high TEST high
Ven en 0 PWL(0 0 2u 0 2.01u {vdd})
Vtest test 0 PWL(0 0 {ramp} 0 1.5u 0 1.51u {vdd} 2u {vdd} 2.01u 0 2.5u 0 2.51u {vdd})
Vatest atest 0 0

Xmux vdd 0 en test det rep atest en gainb test_mux

.save i(Vatest) i(Vdet_meter) i(Vrep_meter)

.control
tran 1n 3u 0 2n
let n = 0
let state_end = 1.5u
repeat 4
  let state_start = state_end - 50n
  meas tran ia avg i(Vatest) from=$&state_start to=$&state_end
  meas tran id avg i(Vdet_meter) from=$&state_start to=$&state_end
  meas tran ir avg i(Vrep_meter) from=$&state_start to=$&state_end
  let atest_na = 1e9*ia
  let det_na = 1e9*id
  let rep_na = 1e9*ir
  echo "state$&n atest_current_na = $&atest_na det_current_na = $&det_na rep_current_na = $&rep_na"
  if n = 0
    let off_test_low_na = atest_na
  end
  if n = 1
    let off_test_high_na = atest_na
  end
  if n = 2
    let on_rep_ma = 1e-6*atest_na
  end
  if n = 3
    let on_det_ma = 1e-6*atest_na
  end
  let state_end = state_end + 500n
  let n = n + 1
end
print off_test_low_na
print off_test_high_na
print on_rep_ma
print on_det_ma
.endc
.end
