SPELT DC current and width of every kit resistor, normal mode
.include cells/spelt.spice
.option method=gear warn=1

xdut vdd 0 vref en test gain rfin rfout atest spelt

* SUPPLY AND CONTROL
* The pin ramps from 0 to vdd in 10 us, as in the supply current bench, and the
* operating point is read at 40 us, because a plain op can fall back silently to
* a transient of its own and leave the rail unsettled.
vsup sup 0 pwl(0 0 1u 0 11u {vdd})
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 pwl(0 0 1u 0 11u {vref})
rvref vref_src vref 1k
ren vdd en 10k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* TERMINATIONS AND LOADS
rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(xdut.vreg)
.control
tran 20n 40u uic
meas tran vreg_v avg v(xdut.vreg) from=35u to=40u
meas tran vreg_drift_v pp v(xdut.vreg) from=35u to=40u

* KIT RESISTORS BY TYPE
set rsil = ( xcore.xr3 xcore.xrer )
set rppd = ( xcore.xrf xcore.xrb xcore.xrl2 xcore.xrcb1 xcore.xrcb2 xcore.xrcb3 xcore.xrd xcore.xrout xcore.xrbr
+ xbias.xr1
+ xldo.xrz xldo.xrd1 xldo.xrd2 xldo.xrd3 xldo.xrd4 xldo.xrd5 xldo.xrd6 xldo.xrd7 xldo.xrd8 xldo.xrd9 xldo.xrd10
+ xldo.xrd11 xldo.xrss xldo.xrdis
+ xdet.xrbd xdet.xrbr xdet.xrdrop )
set rhigh = ( xcore.xrbleed xcore.xrbi xcore.xrbo xcore.xrgs xcore.xrgh xcore.xrcl xcore.xrgc xbias.xrgg
+ xldo.xrb xldo.xrpt xldo.xrpb )

* ibody is the r3_cmc model's own current through the resistor body. The kit's
* subcircuits hand the model a width 10 nm wider for rsil, 6 nm wider for rppd
* and 40 nm narrower for rhigh, so that offset is taken off to give the drawn width.
foreach resistor $rsil
  let current_ma = abs(@n.xdut.{$resistor}.nr1[ibody])*1e3
  let width_um = @n.xdut.{$resistor}.nr1[w]*1e6 - 0.01
  let density = current_ma/width_um
  echo "resistor rsil xdut.$resistor: current_ma = $&current_ma width_um = $&width_um ma_per_um = $&density"
end
foreach resistor $rppd
  let current_ma = abs(@n.xdut.{$resistor}.nr1[ibody])*1e3
  let width_um = @n.xdut.{$resistor}.nr1[w]*1e6 - 0.006
  let density = current_ma/width_um
  echo "resistor rppd xdut.$resistor: current_ma = $&current_ma width_um = $&width_um ma_per_um = $&density"
end
foreach resistor $rhigh
  let current_ma = abs(@n.xdut.{$resistor}.nr1[ibody])*1e3
  let width_um = @n.xdut.{$resistor}.nr1[w]*1e6 + 0.04
  let density = current_ma/width_um
  echo "resistor rhigh xdut.$resistor: current_ma = $&current_ma width_um = $&width_um ma_per_um = $&density"
end

* Every OSDI device, so that the r3_cmc ones can be counted against the lines above
show n : ibody
.endc
.end
