SPELT detector slope at the test pin, six tone levels in test mode
.include cells/spelt.spice
.option method=gear warn=1
* KLU, ngspice's other sparse solver: on the first 30 to 40 ns of the long
* benches it took the same steps to the same values as the default solver in
* about three quarters of the time (runs/step_control.txt).
.option klu
* With every cell extracted, KLU's operating point met singular matrices at
* some corners; 1 Tohm from every node to ground (a pA at most) lets it converge.
.option rshunt=1e12

xdut vdd 0 vref en test gain rfin rfout atest spelt
.nodeset v(xdut.vreg)=2.2
* The bias and detector nodes too: without them the operating point at ss
* and 85 C fails every gmin and source step.
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76
.nodeset v(xdut.det)=1.19 v(xdut.rep)=1.19 v(xdut.xdet.bd)=2.0 v(xdut.xdet.br)=2.0 v(xdut.xdet.vb)=2.02

* SUPPLY AND CONTROL
vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 {vdd}
rtest test_src test 1k
vgain gain_src 0 {vdd}
rgain gain_src gain 1k

* SOURCE AND LOADS
* From 100 ns the tone steps every 125 ns from -32 to -22 dBm available, at
* zero crossings of the carrier (125 ns is 305 cycles).
bsource src 0 v = sin(2*pi*2.44e9*time) * (time < 100n ? 0 :
+ time < 225n ? 15.89m : time < 350n ? 20.00m : time < 475n ? 25.18m :
+ time < 600n ? 31.70m : time < 725n ? 39.91m : 50.24m)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p

.save v(atest) v(rfout) v(xdut.vreg)
.control
tran 15p 850n
linearize v(atest)
wrdata detector.txt v(atest)
.endc
.end
