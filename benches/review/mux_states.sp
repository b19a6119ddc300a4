SPELT test pin in every EN and TEST state, forced to 0 V and pulled to VDD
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

* TERMINATIONS
* The tester either drives ATEST to 0 V or leaves it pulled to VDD through 1 Mohm.
rs rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
rforce atest force 1m
vforce force 0 0
rpull atest vdd 1e12
.csparam vdd_level={vdd}

.control
set pin = forced
  foreach enable 0 1
    foreach mode 0 1
      let level = $enable*vdd_level
      alter ven dc = $&level
      let level = $mode*vdd_level
      alter vtest dc = $&level
      op
      let atest_ua = -i(vforce)*1e6
      let atest_v = v(atest)
      let reverse_det_v = v(xdut.det) - v(xdut.xdet.bd)
      let reverse_rep_v = v(xdut.rep) - v(xdut.xdet.br)
      echo "$pin EN=$enable TEST=$mode: atest_ua = $&atest_ua atest_v = $&atest_v vreg = $&v(xdut.vreg) reverse_vbe_det = $&reverse_det_v reverse_vbe_rep = $&reverse_rep_v"
    end
  end

* pulled to VDD through the tester's 1 Mohm
alter @rforce[resistance] = 1e12
alter @rpull[resistance] = 1e6
set pin = pulled
  foreach enable 0 1
    foreach mode 0 1
      let level = $enable*vdd_level
      alter ven dc = $&level
      let level = $mode*vdd_level
      alter vtest dc = $&level
      op
      let atest_ua = -i(vforce)*1e6
      let atest_v = v(atest)
      let reverse_det_v = v(xdut.det) - v(xdut.xdet.bd)
      let reverse_rep_v = v(xdut.rep) - v(xdut.xdet.br)
      echo "$pin EN=$enable TEST=$mode: atest_ua = $&atest_ua atest_v = $&atest_v vreg = $&v(xdut.vreg) reverse_vbe_det = $&reverse_det_v reverse_vbe_rep = $&reverse_rep_v"
    end
  end
.endc
.end
