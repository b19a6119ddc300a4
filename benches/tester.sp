SPELT production test reading at ATEST, one tone at 2.44 GHz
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
* The gain screen is read at -22 dBm in high gain; the step screen is
* benches/tester_step.sp.
.param level_dbm = -22
.param tone_v = {2*sqrt(100*1e-3*pwr(10, level_dbm/10))}
vs src 0 dc 0 sin(0 {tone_v} 2.44e9)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* Q1 CURRENT SENSE
* A copy of R3 at about Q1's current density gives R3's resistance at this
* corner, because the drawn core keeps no device names.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.save v(atest) v(src) v(rfout) v(xdut.xcore.emit1) v(r3_copy)
.control
tran 15p 720n

* READING
meas tran tester_low_v avg v(atest) from=400n to=410n
meas tran tester_high_v avg v(atest) from=710n to=720n
let tester_reading_mv = (tester_high_v - tester_low_v)*1e3
print tester_reading_mv

* TONE GAIN
* Fundamentals over 244 cycles (100 ns) of the detector read, against the
* available power of the source.
let w = 2*pi*2.44e9
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran src_cos_area integ src_cos from=620n to=720n
meas tran src_sin_area integ src_sin from=620n to=720n
meas tran out_cos_area integ out_cos from=620n to=720n
meas tran out_sin_area integ out_sin from=620n to=720n
let tone_gain_db = 20*log10(2*sqrt(out_cos_area^2 + out_sin_area^2)/sqrt(src_cos_area^2 + src_sin_area^2))
print tone_gain_db

* Q1 CURRENT
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
meas tran ic1_a avg ic1 from=620n to=720n
let ic1_ma = ic1_a*1e3
print ic1_ma

.endc
.end
