* Lumped coil, Q = 10 at 5.5 GHz
.subckt coil a b l=1n
rseries a mid {3.455751919e10*l/10}
lseries mid b {l}
.ends coil
