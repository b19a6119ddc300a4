SPELT Q1 current and reference current over temperature
.include cells/spelt.spice
.option method=gear warn=1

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

* TERMINATIONS AND LOADS
rs rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.control
foreach celsius -40 -10 27 55 85
  option temp = $celsius
  op
  let ic1 = 0
  let unit = 1
  while unit le 18
    let ic1 = ic1 + @q.xdut.xcore.xq1u{$&unit}.qnpn13g2[ic]
    let unit = unit + 1
  end
  let ic1_ma = ic1*1e3
  let gm1_ms = ic1/(1.380649e-23*($celsius + 273.15)/1.602177e-19)*1e3
  echo "temp $celsius C: ic1_ma = $&ic1_ma gm1_ms = $&gm1_ms vreg = $&v(xdut.vreg)"
end
.endc
.end
