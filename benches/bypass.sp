* gracewake_lna bypass gate: resistance across Riso against G at VB's operating point
.include build/netlist/lna_core.spice

vdd vdd 0 {vdd}

* a second bias block sets VB's operating point from 100 uA
iref vdd vbref 100u
vzero zero 0 0
xref vbref gref cgref zero zero vdd vdd 0 lna_bias

* the measured block, with VB held at that point
vvb vb 0 0.7
vpre pre 0 0
vpreb preb 0 {vdd}
vg g 0 0
xbias vb g cg zero pre preb vdd 0 lna_bias

* supply value for the control block
.csparam vsupply = {vdd}

.control
op
let vbop = v(vbref)
echo "vb_v = $&vbop"
alter vvb dc = $&vbop

* Riso alone, then Riso with the gate
dc vg 0 0.9 5m
let ioff = i(vg)
alter vpre dc = $&vsupply
alter vpreb dc = 0
dc vg 0 0.9 5m
let vsw = v(vb) - v(g)
let isw = i(vg) - dc1.ioff

* from G = 0 to 50 mV above VB, leaving out the points within 20 mV of VB,
* which carry too little current to resolve
let inside = (v(g) lt $&op1.vbop + 0.05) * (abs(vsw) gt 0.02)
let rsw = inside * vsw / (isw + 1e-15)
meas dc r_max_ohm max rsw
echo "r_max_ohm = $&r_max_ohm"
.endc
.end
