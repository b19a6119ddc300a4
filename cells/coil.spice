* Lumped coil: series L and R, Q of 12 at 2.44 GHz. The resistor is noisy at
* the corner temperature, as a real coil is.
.subckt coil A B l=1n
LCOIL A mid {l}
RCOIL mid B {2*3.14159265*2.44e9*l/12}
.ends coil
