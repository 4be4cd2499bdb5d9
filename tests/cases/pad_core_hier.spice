* Pad core with one subcircuit per arm
.subckt pad_shunt p vss
Xr p vss vss rshunt r=150
.ends pad_shunt

.subckt pad_series a b vss
Xr a b vss rseries r=37.5
.ends pad_series

.subckt lna_core A B VSS
xin A VSS pad_shunt
xser A B VSS pad_series
xout B VSS pad_shunt
.ends lna_core
