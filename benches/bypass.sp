* gracewake_lna bypass gate: resistance across Riso against G at VB's operating point, full power and LP
.include build/netlist/lna_core.spice
.include benches/reference.spice

vdd vdd 0 {vdd}

* enabled, boost idle, LP off until the second pass
vzero zero 0 0
vlpe lpe 0 0

* operating point: a bias block as in the core, fed 100 uA by the bench mirror, with G
* on nothing but its own Riso
vref vref 0 {vdd}
iset nset 0 100u
xref nset irefo vref iref_mirror
xop irefo gop zero zero vdd vdd zero zero lpe 0 lna_bias

* The measured block is fed 100 uA the same way, through eight copies of the mirror with
* their inputs joined. A servo on that input tops up the current that the sweep draws out
* of G, so that VB holds the level of the block above. On a bare 100 uA the sweep pulls
* VB down with G (by 0.64 V at G = 0, tt). One copy alone would need its input below
* ground to pass the 0.9 mA that G = 0 draws through the pin switch, and eight keep it
* above 0.45 V at ss_cold.
iset2 nset2 0 100u
gservo nset2 0 xop.vb xbias.vb 10
xcopy1 nset2 irefm vref iref_mirror
xcopy2 nset2 irefm vref iref_mirror
xcopy3 nset2 irefm vref iref_mirror
xcopy4 nset2 irefm vref iref_mirror
xcopy5 nset2 irefm vref iref_mirror
xcopy6 nset2 irefm vref iref_mirror
xcopy7 nset2 irefm vref iref_mirror
xcopy8 nset2 irefm vref iref_mirror

vpre pre 0 0
vpreb preb 0 {vdd}
vg g 0 0
xbias irefm g zero pre preb vdd zero zero lpe 0 lna_bias

.csparam vsupply = {vdd}

.control
* full power: Riso alone, then Riso with the gate, from G = 0 to 50 mV above VB
op
let vbop = v(xop.vb)
let gstop = vbop + 0.05
dc vg 0 $&gstop 5m
let ioff = i(vg)
alter vpre dc = $&vsupply
alter vpreb dc = 0
dc vg 0 $&op1.gstop 5m
let vsw = v(xbias.vb) - v(g)
let isw = i(vg) - dc1.ioff

* leaving out the points within 20 mV of VB, which carry too little current to resolve
let inside = abs(vsw) gt 0.02
let rsw = inside * vsw / (isw + 1e-15)
let shift = abs(v(xbias.vb) - $&op1.vbop) * 1000
meas dc rmax max rsw
meas dc shift_max max shift
echo "vb_v = $&op1.vbop"
echo "r_max_ohm = $&rmax"
echo "vb_shift_mv = $&shift_max"

* LP: the same with MB2 beside MB
alter vlpe dc = $&vsupply
alter vpre dc = 0
alter vpreb dc = $&vsupply
op
let vbop = v(xop.vb)
let gstop = vbop + 0.05
let drop = (op1.vbop - vbop) * 1000
dc vg 0 $&gstop 5m
let ioff = i(vg)
alter vpre dc = $&vsupply
alter vpreb dc = 0
dc vg 0 $&op2.gstop 5m
let vsw = v(xbias.vb) - v(g)
let isw = i(vg) - dc3.ioff
let inside = abs(vsw) gt 0.02
let rsw = inside * vsw / (isw + 1e-15)
let shift = abs(v(xbias.vb) - $&op2.vbop) * 1000
meas dc lp_rmax max rsw
meas dc lp_shift_max max shift
echo "lp_vb_v = $&op2.vbop"
echo "lp_vb_drop_mv = $&op2.drop"
echo "lp_r_max_ohm = $&lp_rmax"
echo "lp_vb_shift_mv = $&lp_shift_max"
.endc
.end
