SPELT beta-helper loop gain, broken between IREF and the reference cascode's collector
.include cells/spelt.spice
.option method=gear

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2

* SUPPLY AND CONTROL
vsup sup 0 {vdd}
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

* RF TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

* PROBE
* In place of the top's rhelper, which the analysis opens, and with current
* injection for the second half of the double injection
vhelper xdut.iref xdut.irc 0 ac 0
iinject 0 xdut.iref dc 0 ac 0

.control
alter r.xdut.rhelper = 1e15
op
print v(xdut.iref) v(xdut.xcore.feed)

* voltage injection
alter vhelper acmag=1
alter iinject acmag=0
ac dec 100 1e3 10e9
let v1 = v(xdut.iref)
let i1 = i(vhelper)
set voltage_run = $curplot

* current injection
alter vhelper acmag=0
alter iinject acmag=1
ac dec 100 1e3 10e9
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let v2 = v(xdut.iref)
let i2 = i(vhelper)

* Tian's return ratio
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1e3
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
let pm_deg = 180 + phase_at_crossover

* The gain margin is the greatest loop gain where the phase lies at or below
* -180 deg, or at its first crossing of -180 deg, read between the points;
* a phase that stays above -180 deg to 10 GHz is read at 10 GHz, a bound.
let below = loop_deg le -180
if vecmax(below) > 0
  let gm_db = -vecmax(loop_db*below - 1000*(1 - below))
  meas ac gain_at_180 find loop_db when loop_deg=-180
  if -gain_at_180 < gm_db
    let gm_db = -gain_at_180
  end
else
  let gm_db = -loop_db[length(loop_db) - 1]
  echo "phase stays above -180 deg to 10 GHz, so the gain margin is read at 10 GHz"
end
print pm_deg gm_db
.endc
.end
