* Lumped coil
* Series R gives Q = 15 at 6 GHz. The coils sit outside the drawn core, so
* this model stays in every simulation, extracted or not.
.subckt coil a b l=0.5n
l1 a mid {l}
r1 mid b {2*3.14159265*6e9*l/15}
.ends coil
