* gracewake_lna active power at EN high, mirror branch included, in both gain modes and in LP
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* Operating points with EN high. With no tone the settled supply current is the DC
* one: averaged over 400 to 600 ns after EN rose, gear transients read 10.001 and
* 10.011 mW at tt in high and low gain against 10.003 and 10.013 mW here, and 5.808
* mW in LP against 5.809 mW, for 70 s of CPU time a run instead of seconds. The
* wake-up bench checks at every corner that the gate settles to this operating point.

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

ven enable 0 {vdd}
ren enable en 200

* high gain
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
* full power, high gain then low gain
op
let p_hg_mw = vsupply*(i(vpin) - i(vdd))*1e3
let idd_ma = -i(vdd)*1e3
let iref_ua = i(vpin)*1e6
alter vlg dc = $&vsupply
op
let p_lg_mw = vsupply*(i(vpin) - i(vdd))*1e3

* LP, low gain then high gain
alter vlp dc = $&vsupply
op
let p_lp_lg_mw = vsupply*(i(vpin) - i(vdd))*1e3
alter vlg dc = 0
op
let p_lp_mw = vsupply*(i(vpin) - i(vdd))*1e3
let idd_lp_ma = -i(vdd)*1e3

let p_hg_mw = op1.p_hg_mw
let p_lg_mw = op2.p_lg_mw
let p_lp_lg_mw = op3.p_lp_lg_mw
let idd_ma = op1.idd_ma
let iref_ua = op1.iref_ua
let p_mw = p_hg_mw*(p_hg_mw ge p_lg_mw) + p_lg_mw*(p_lg_mw gt p_hg_mw)
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "p_hg_mw = $&p_hg_mw"
echo "p_lg_mw = $&p_lg_mw"
echo "p_mw = $&p_mw"
echo "idd_lp_ma = $&idd_lp_ma"
echo "p_lp_mw = $&p_lp_mw"
echo "p_lp_lg_mw = $&p_lp_lg_mw"
.endc
.end
