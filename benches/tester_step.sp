SPELT production test, step screen: readings at ATEST in both gains
.include cells/spelt.spice
* The trapezoidal rule, because gear at this step damps the input network and
* reads the gain 0.24 dB low (design review case 22).
.option method=trap warn=1
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

* SUPPLY AND CONTROL
* TEST starts high and falls at 100 ns, so the replica is read after ATEST
* has come down from the detector level. It rises again at 410 ns. Each
* level is the mean of the 10 ns that end 300 ns after its edge.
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
* The open-circuit amplitude behind 50 ohm is twice sqrt(2 * 50 ohm * P).
* The step screen reads -34 dBm in high gain and -22 dBm in low gain, each
* from its own operating point, so each run holds GAIN at one level
* throughout. The tones are 12 dB apart, so RFOUT sits at the same level in
* both reads of a part whose step is 12 dB.
vs src 0 dc 0 sin(0 0 2.44e9)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(atest) v(src) v(rfout)
.control
* Transducer gain from the fundamentals over 244 cycles (100 ns) of the
* detector read: source (cosine and sine areas), then RFOUT
define tone_gain_db(sc, ss, oc, os) 20*log10(2*sqrt(oc^2 + os^2)/sqrt(sc^2 + ss^2))

* HIGH GAIN AT -34 DBM
let tone_v = 2*sqrt(100*1e-3*10^(-34/10))
alter @vs[sin] = [ 0 $&tone_v 2.44e9 ]
tran 15p 720n
meas tran high_replica_v avg v(atest) from=400n to=410n
meas tran high_detector_v avg v(atest) from=710n to=720n
let high_reading_mv = (high_detector_v - high_replica_v)*1e3
print high_reading_mv
let w = 2*pi*2.44e9
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran high_src_cos integ src_cos from=620n to=720n
meas tran high_src_sin integ src_sin from=620n to=720n
meas tran high_out_cos integ out_cos from=620n to=720n
meas tran high_out_sin integ out_sin from=620n to=720n
let high_tone_gain_db = tone_gain_db(high_src_cos, high_src_sin, high_out_cos, high_out_sin)
print high_tone_gain_db

* LOW GAIN AT -22 DBM
let tone_v = 2*sqrt(100*1e-3*10^(-22/10))
alter @vs[sin] = [ 0 $&tone_v 2.44e9 ]
alter vgain dc = 0
tran 15p 720n
meas tran low_replica_v avg v(atest) from=400n to=410n
meas tran low_detector_v avg v(atest) from=710n to=720n
let low_reading_mv = (low_detector_v - low_replica_v)*1e3
print low_reading_mv
let w = 2*pi*2.44e9
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran low_src_cos integ src_cos from=620n to=720n
meas tran low_src_sin integ src_sin from=620n to=720n
meas tran low_out_cos integ out_cos from=620n to=720n
meas tran low_out_sin integ out_sin from=620n to=720n
let low_tone_gain_db = tone_gain_db(low_src_cos, low_src_sin, low_out_cos, low_out_sin)
print low_tone_gain_db

* A good part reads less in low gain, because its step exceeds the 12 dB
* between the tones. The high-gain reading is in the first run's plot.
let step_difference_mv = tran1.high_reading_mv - low_reading_mv
print step_difference_mv
.endc
.end
