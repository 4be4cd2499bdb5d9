* gracewake_lna power-down supply current, EN low
.include netlist/gracewake_lna.spice
.option method=gear

vdd vdd 0 {vdd}

* reference current, still live in power-down
vref vref 0 {vdd}
iref vref iref 100u
rref vref iref 200k
cref vref iref 0.5p

ven enable 0 0
ren enable en 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en iref vdd 0 gracewake_lna

.control
* a transient, not an operating point, because a failed op silently becomes a transient one
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1u to=2u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
