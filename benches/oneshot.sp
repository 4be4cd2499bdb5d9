* gracewake_lna one-shot: precharge pulse against the gate's ready time, EN rising at 10 ns
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.option method=gear reltol=1e-3
* reltol 1e-3: with the RF card's NQS devices, 1e-4 set steps of a few picoseconds
* for no change in the averaged currents or the pulse timing

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

ven enable 0 pwl(0 0 10n 0 10.02n {vdd})
ren enable en 200

* high gain
vlg gainsel 0 0
rlg gainsel lg 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg iref vdd 0 gracewake_lna

* supply value for the control block, where {vdd} would read the node
.csparam vsupply = {vdd}

.control
let vhalf = vsupply/2
tran 20p 400n 0 100p
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_pre_on when v(xdut.xcore.pre)=$&vhalf rise=1
meas tran t_pre_off when v(xdut.xcore.pre)=$&vhalf fall=1
meas tran g_final find v(xdut.g) at=400n
* ready: the last time G is more than 5 mV from its final value, on either side,
* so that a gate settling from above its final value is timed as well
let gtime = time
let away = abs(v(xdut.g) - g_final) gt 5m
let t_ready = vecmax(gtime * away)
let pre_ns = (t_pre_off - t_en)*1e9
let ready_ns = (t_ready - t_en)*1e9
let margin_ns = pre_ns - ready_ns
echo "pre_ns = $&pre_ns"
echo "ready_ns = $&ready_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
