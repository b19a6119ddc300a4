SPELT production test reading of parts with too little gain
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
.param level_dbm = -22
.param tone_v = {2*sqrt(100*1e-3*pwr(10, level_dbm/10))}
vs src 0 dc 0 ac 1 sin(0 {tone_v} 2.44e9)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* BLEED
* Current taken from the mirror's reference node lowers Q1's current, and
* with it the gain, without touching the product's cells. It is zero as
* placed and raised by the runs below.
ibleed xdut.iref 0 dc 0

* Q1 CURRENT SENSE
* A copy of R3 at about Q1's current density gives R3's resistance at this
* corner, because the drawn core keeps no device names.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.save v(atest) v(src) v(rfout) v(xdut.xcore.emit1) v(r3_copy)
.control
let w = 2*pi*2.44e9

* AS DRAWN
op
let ic1_drawn_ma = v(xdut.xcore.emit1)*5m/v(r3_copy)*1e3
print ic1_drawn_ma
set ic1_half = "$&ic1_drawn_ma"
let ic1_half_ma = $ic1_half/2
set ic1_half = "$&ic1_half_ma"
ac lin 27 2.402e9 2.48e9
let s21_db = db(2*v(rfout))
meas ac drawn_s21_db min s21_db from=2.402e9 to=2.48e9
destroy all

* HALF CURRENT
* The bleed is found by bisection on the operating point.
set low = 0
set high = 500e-6
repeat 16
  let bleed = ($low + $high)/2
  set middle = "$&bleed"
  alter ibleed dc = bleed
  op
  let ic1_ma = v(xdut.xcore.emit1)*5m/v(r3_copy)*1e3
  if ic1_ma > $ic1_half
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end
let bleed = ($low + $high)/2
alter ibleed dc = bleed
let half_bleed_ua = bleed*1e6
print half_bleed_ua
op
let half_ic1_op_ma = v(xdut.xcore.emit1)*5m/v(r3_copy)*1e3
print half_ic1_op_ma

ac lin 27 2.402e9 2.48e9
let s21_db = db(2*v(rfout))
meas ac half_s21_db min s21_db from=2.402e9 to=2.48e9

tran 15p 720n
meas tran half_low_v avg v(atest) from=400n to=410n
meas tran half_high_v avg v(atest) from=710n to=720n
let half_reading_mv = (half_high_v - half_low_v)*1e3
print half_reading_mv
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran half_src_cos integ src_cos from=620n to=720n
meas tran half_src_sin integ src_sin from=620n to=720n
meas tran half_out_cos integ out_cos from=620n to=720n
meas tran half_out_sin integ out_sin from=620n to=720n
let half_tone_gain_db = 20*log10(2*sqrt(half_out_cos^2 + half_out_sin^2)/sqrt(half_src_cos^2 + half_src_sin^2))
print half_tone_gain_db
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
meas tran half_ic1_a avg ic1 from=620n to=720n
let half_ic1_ma = half_ic1_a*1e3
print half_ic1_ma
destroy all

* PART AT THE GAIN LIMIT
* The bleed is found by bisection on the least S21 in band, for 14 dB.
set low = 0
set high = 500e-6
repeat 16
  let bleed = ($low + $high)/2
  set middle = "$&bleed"
  alter ibleed dc = bleed
  op
  ac lin 27 2.402e9 2.48e9
  let s21_db = vecmin(db(2*v(rfout)))
  if s21_db > 14
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end
let bleed = ($low + $high)/2
alter ibleed dc = bleed
let edge_bleed_ua = bleed*1e6
print edge_bleed_ua
op
let edge_ic1_op_ma = v(xdut.xcore.emit1)*5m/v(r3_copy)*1e3
print edge_ic1_op_ma

ac lin 27 2.402e9 2.48e9
let s21_db = db(2*v(rfout))
meas ac edge_s21_db min s21_db from=2.402e9 to=2.48e9

tran 15p 720n
meas tran edge_low_v avg v(atest) from=400n to=410n
meas tran edge_high_v avg v(atest) from=710n to=720n
let edge_reading_mv = (edge_high_v - edge_low_v)*1e3
print edge_reading_mv
let src_cos = v(src)*cos(w*time)
let src_sin = v(src)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
meas tran edge_src_cos integ src_cos from=620n to=720n
meas tran edge_src_sin integ src_sin from=620n to=720n
meas tran edge_out_cos integ out_cos from=620n to=720n
meas tran edge_out_sin integ out_sin from=620n to=720n
let edge_tone_gain_db = 20*log10(2*sqrt(edge_out_cos^2 + edge_out_sin^2)/sqrt(edge_src_cos^2 + edge_src_sin^2))
print edge_tone_gain_db
let ic1 = v(xdut.xcore.emit1)*5m/v(r3_copy)
meas tran edge_ic1_a avg ic1 from=620n to=720n
let edge_ic1_ma = edge_ic1_a*1e3
print edge_ic1_ma
.endc
.end
