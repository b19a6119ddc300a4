SPELT rail and bias through supply steps of the CPU and flash, no RF
.include cells/spelt.spice
.option method=gear
* ngspice's default solver: under KLU the operating point failed every gmin
* and source step at some corners once the detector's base divider changed,
* however the nodesets were set.

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
* The bias and detector nodes too, as in the other whole-macro decks.
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76
.nodeset v(xdut.det)=1.19 v(xdut.rep)=1.19 v(xdut.xdet.bd)=2.0 v(xdut.xdet.br)=2.0 v(xdut.xdet.vb)=2.02

* SUPPLY AND CONTROL
* VDD falls from 3.3 to 3.0 V at 3 us and rises to 3.6 V at 8 us, each in
* 5 ns, whatever the corner's own supply. The run starts from the corner's
* supply and moves slowly to 3.3 V, because the operating point at 3.3 V and
* -40 C does not converge.
vsup sup 0 pwl(0 {vdd} 0.5u {vdd} 1.5u 3.3 3u 3.3 3.005u 3.0 8u 3.0 8.005u 3.6)
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* Q1 CURRENT SENSE
* From the drop on R3, scaled by a copy of R3 at the same current density,
* because the drawn core keeps no device names.
isense 0 r3_copy dc 5m
xr3_copy r3_copy 0 0 rsil w=40e-6 l=4.43e-6 m=1 b=0

.save v(xdut.vreg) v(xdut.xcore.emit1) v(r3_copy) v(vdd)

.control
tran 2n 13u 0 5n
let ie1 = v(xdut.xcore.emit1)*5m/v(r3_copy)

* RAIL
meas tran vreg_min_v min v(xdut.vreg) from=2.9u to=13u
meas tran vreg_max_v max v(xdut.vreg) from=2.9u to=13u

* Q1'S CURRENT
* Each step is judged against the current settled before it and after it.
meas tran ie1_at_3v3 avg ie1 from=2.5u to=2.95u
meas tran ie1_at_3v0 avg ie1 from=7.5u to=7.95u
meas tran ie1_at_3v6 avg ie1 from=12.5u to=12.95u
let fall_before = abs(ie1 - ie1_at_3v3)/ie1_at_3v3
let fall_after = abs(ie1 - ie1_at_3v0)/ie1_at_3v0
let rise_before = abs(ie1 - ie1_at_3v0)/ie1_at_3v0
let rise_after = abs(ie1 - ie1_at_3v6)/ie1_at_3v6
meas tran fall_before_max max fall_before from=3u to=8u
meas tran fall_after_max max fall_after from=3u to=8u
meas tran rise_before_max max rise_before from=8u to=13u
meas tran rise_after_max max rise_after from=8u to=13u
let bias_deviation_pct = 100*max(max(fall_before_max, fall_after_max), max(rise_before_max, rise_after_max))
let q1_ma = ie1_at_3v3*1e3
print q1_ma bias_deviation_pct
.endc
.end
