detector loading on RFOUT at 2.44 GHz
.option method=gear reltol=1e-4 warn=1 maxwarns=20

Vreg vreg 0 2.2
Idet vreg idet 20u
Vrf rfout 0 DC 0 AC 1
Xdet vreg 0 rfout idet det rep detector

.control
ac lin 1 2.44e9 2.44e9
let y = -i(vrf)
let c_load_ff = 1e15*imag(y)/(2*pi*2.44e9)
let r_load_kohm = 1e-3/real(y)
let divider = mag(v(xdet.bd))
print c_load_ff
print r_load_kohm
print divider
.endc
.end
