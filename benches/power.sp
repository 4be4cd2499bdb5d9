* gracewake_lna active power at EN high, mirror branch included
.include netlist/gracewake_lna.spice
.option method=gear

vdd vdd 0 {vdd}

* reference current
vref vref 0 {vdd}
iref vref iref 100u
rref vref iref 200k
cref vref iref 0.5p

ven enable 0 pwl(0 0 10n 0 10.02n {vdd})
ren enable en 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en iref vdd 0 gracewake_lna

* supply value for the control block, where {vdd} would read the node
.csparam vsupply = {vdd}

.control
tran 0.1n 600n
meas tran idd_avg avg i(vdd) from=400n to=600n
meas tran iref_avg avg i(vref) from=400n to=600n
let idd_ma = -idd_avg*1e3
let iref_ua = -iref_avg*1e6
let p_mw = vsupply*(idd_ma + iref_ua*1e-3)
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "p_mw = $&p_mw"
.endc
.end
