* gracewake_lna power-down supply current, EN low, with LG low and then high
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

ven enable 0 0
ren enable en 200

vlg gainsel 0 0
rlg gainsel lg 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg iref vdd 0 gracewake_lna

.csparam vsupply = {vdd}

.control
* a transient, not an operating point, because a failed op silently becomes a transient one
tran 1n 2u
meas tran idd_hg avg i(vdd) from=1u to=2u

alter vlg dc = $&vsupply
tran 1n 2u
meas tran idd_lg avg i(vdd) from=1u to=2u

let idd_hg_ua = -tran1.idd_hg*1e6
let idd_lg_ua = -tran2.idd_lg*1e6
let idd_ua = idd_hg_ua*(idd_hg_ua ge idd_lg_ua) + idd_lg_ua*(idd_lg_ua gt idd_hg_ua)
echo "idd_hg_ua = $&idd_hg_ua"
echo "idd_lg_ua = $&idd_lg_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
