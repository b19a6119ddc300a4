SPELT step screen of a part whose gain step is 2 dB short
.include cells/spelt.spice
* The trapezoidal rule, because gear at this step damps the input network and
* reads the gain 0.24 dB low (design review case 22).
.option method=trap warn=1

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76

* SUPPLY AND CONTROL
* The same sequence as the tester bench: TEST falls at 100 ns and rises at
* 410 ns, and each level is read over the 10 ns that end 300 ns later.
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 pwl(0 {vdd} 100n {vdd} 110n 0 410n 0 420n {vdd})
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* SOURCE AND LOADS
* Each read sets its own tone: -22 dBm in low gain, -34 dBm in high gain.
vs src 0 dc 0 ac 1 sin(0 0 2.44e9)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* CORE LEFT ON IN LOW GAIN
* A passive bypass cannot lose less than it does, so the short step is made
* by letting the core amplify in low gain, without touching the product's
* cells. MBC's gate is held low through 1 kohm, so L1 is never grounded, and
* 1 mA into the mirror's reference node (IREF) stands for a steering switch
* in bias_ref that does not open. Above 0.5 mA the low-gain S21 no longer
* rises (5.6 to 5.8 dB at tt from .ac), so this fault alone shortens the
* step to about 11.7 dB. The part is therefore
* also given less gain in high gain, by the bleed of the low-gain bench
* (current from IREF), found by bisection for a step of 10 dB at 2.44 GHz.
* The leak is zero in high gain and the bleed is zero in low gain.
rclamp xdut.xcore.gclamp 0 1k
ileak 0 xdut.iref dc 0
ibleed xdut.iref 0 dc 0

.save v(atest) v(src) v(rfout) v(sup)
.control
let w = 2*pi*2.44e9
op
let supply_v = v(sup)
set supply = "$&supply_v"
destroy all

* LOW GAIN WITH THE LEAK
alter vgain dc = 0
alter ileak dc = 1m
op
ac lin 1 2.44e9 2.44e9
let short_low_s21_db = vecmax(db(2*v(rfout)))
print short_low_s21_db
set target = "$&short_low_s21_db"
let target_db = $target + 10
set target = "$&target_db"
destroy all

* HIGH GAIN WITH THE BLEED
alter ileak dc = 0
alter vgain dc = $supply
set low = 0
set high = 500e-6
repeat 16
  let bleed = ($low + $high)/2
  set middle = "$&bleed"
  alter ibleed dc = bleed
  op
  ac lin 1 2.44e9 2.44e9
  let s21_high_db = vecmax(db(2*v(rfout)))
  if s21_high_db > $target
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end
let bleed = ($low + $high)/2
alter ibleed dc = bleed
let short_bleed_ua = bleed*1e6
print short_bleed_ua
op
ac lin 1 2.44e9 2.44e9
let short_high_s21_db = vecmax(db(2*v(rfout)))
print short_high_s21_db
let short_step_db = short_high_s21_db - $target + 10
print short_step_db
destroy all

let high_tone_v = 2*sqrt(100*1e-3*10^(-34/10))
alter @vs[sin] = [ 0 $&high_tone_v 2.44e9 ]
tran 15p 720n
meas tran short_high_low_v avg v(atest) from=400n to=410n
meas tran short_high_high_v avg v(atest) from=710n to=720n
let short_high_reading_mv = (short_high_high_v - short_high_low_v)*1e3
print short_high_reading_mv
set short_high = "$&short_high_reading_mv"

* LOW-GAIN READ
destroy all
alter ibleed dc = 0
alter ileak dc = 1m
alter vgain dc = 0
let low_tone_v = 2*sqrt(100*1e-3*10^(-22/10))
alter @vs[sin] = [ 0 $&low_tone_v 2.44e9 ]
tran 15p 720n
meas tran short_low_low_v avg v(atest) from=400n to=410n
meas tran short_low_high_v avg v(atest) from=710n to=720n
let short_low_reading_mv = (short_low_high_v - short_low_low_v)*1e3
print short_low_reading_mv
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran short_low_src_cos integ src_cos from=620n to=720n
meas tran short_low_src_sin integ src_sin from=620n to=720n
meas tran short_low_out_cos integ out_cos from=620n to=720n
meas tran short_low_out_sin integ out_sin from=620n to=720n
let short_low_tone_gain_db = 20*log10(2*sqrt(short_low_out_cos^2 + short_low_out_sin^2)/sqrt(short_low_src_cos^2 + short_low_src_sin^2))
print short_low_tone_gain_db

* The part fails when it reads more in low gain than in high gain.
let short_difference_mv = $short_high - short_low_reading_mv
print short_difference_mv
.endc
.end
