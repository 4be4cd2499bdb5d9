* Pad core, extracted
.subckt lna_core A B VSS
X1 B VSS VSS rshunt r=150
X10 A B VSS rseries r=37.5
X11 A VSS VSS rshunt
+ r=150
Cw0 A B 1e-18
Rfloat0 A 0 1e15
.ends lna_core
