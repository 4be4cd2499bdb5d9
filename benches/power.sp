* gracewake_lna active power at EN high, mirror branch included, in both gain modes and in LP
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

vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* supply value for the control block, where {vdd} would read the node
.csparam vsupply = {vdd}

.control
tran 0.1n 600n
meas tran idd_hg avg i(vdd) from=400n to=600n
meas tran iref_hg avg i(vpin) from=400n to=600n

alter vlg dc = $&vsupply
tran 0.1n 600n
meas tran idd_lg avg i(vdd) from=400n to=600n
meas tran iref_lg avg i(vpin) from=400n to=600n

let p_hg_mw = vsupply*(tran1.iref_hg - tran1.idd_hg)*1e3
let p_lg_mw = vsupply*(tran2.iref_lg - tran2.idd_lg)*1e3
let idd_ma = -tran1.idd_hg*1e3
let iref_ua = tran1.iref_hg*1e6
let p_mw = p_hg_mw*(p_hg_mw ge p_lg_mw) + p_lg_mw*(p_lg_mw gt p_hg_mw)
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "p_hg_mw = $&p_hg_mw"
echo "p_lg_mw = $&p_lg_mw"
echo "p_mw = $&p_mw"

* LP, high gain, at the operating point with EN high
* An operating point in place of a third transient: with no tone the settled current
* is the DC one (5.809 against 5.808 mW at tt), and it costs seconds at every corner.
alter vlg dc = 0
alter vlp dc = $&vsupply
alter ven dc = $&vsupply
op
let idd_lp_ma = -i(vdd)*1e3
let p_lp_mw = vsupply*(i(vpin) - i(vdd))*1e3
echo "idd_lp_ma = $&idd_lp_ma"
echo "p_lp_mw = $&p_lp_mw"
.endc
.end
