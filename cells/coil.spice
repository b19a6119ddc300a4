* Lumped coil: series L and R, Q of 12 at 2.44 GHz. The resistor is noisy at
* the corner temperature, as a real coil is.
.subckt coil A B l=1n
LCOIL A mid {l}
RCOIL mid B {2*3.14159265*2.44e9*l/12}
.ends coil

* The three coils of the LNA core, shared by the top level and the core's own bench
.subckt lna_coils L1A L1B L2A L2B VREG L3B
xl1 L1A L1B coil l=11.85n
xl2 L2A L2B coil l=1n
xl3 VREG L3B coil l=3n
.ends lna_coils
