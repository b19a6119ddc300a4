SPELT impedance looking into Q1's bases, behind the base stopper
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

* SOURCE AND LOADS
vs src 0 dc 0 ac 1
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
* The stopper's resistance at this corner, from its DC drop and the base currents
op
let base_current = 0
let unit = 1
while unit le 18
  let base_current = base_current + @q.xdut.xcore.xq1u{$&unit}.qnpn13g2[ib]
  let unit = unit + 1
end
let stopper_ohm = (v(xdut.l1b) - v(xdut.xcore.base1))/base_current
print stopper_ohm
set stopper = "$&stopper_ohm"

ac lin 3 2.402e9 2.48e9
let zin_base = v(xdut.xcore.base1)*$stopper/(v(xdut.l1b) - v(xdut.xcore.base1))
let re_zin_base_ohm = real(zin_base)
let im_zin_base_ohm = imag(zin_base)
print re_zin_base_ohm im_zin_base_ohm
.endc
.end
