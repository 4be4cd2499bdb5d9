* gracewake_lna power-down supply and IREF pin currents, EN low, with LG low and then high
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

* full power
vlp lpsel 0 0
rlp lpsel lp 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.csparam vsupply = {vdd}

.control
* a transient, not an operating point, because a failed op silently becomes a transient one
tran 1n 2u
meas tran idd_hg avg i(vdd) from=1u to=2u
meas tran iref_hg avg i(vpin) from=1u to=2u

alter vlg dc = $&vsupply
tran 1n 2u
meas tran idd_lg avg i(vdd) from=1u to=2u
meas tran iref_lg avg i(vpin) from=1u to=2u

let idd_hg_ua = -tran1.idd_hg*1e6
let idd_lg_ua = -tran2.idd_lg*1e6
let idd_ua = idd_hg_ua*(idd_hg_ua ge idd_lg_ua) + idd_lg_ua*(idd_lg_ua gt idd_hg_ua)
let iref_hg_ua = tran1.iref_hg*1e6
let iref_lg_ua = tran2.iref_lg*1e6
let iref_pd_ua = iref_hg_ua*(iref_hg_ua ge iref_lg_ua) + iref_lg_ua*(iref_lg_ua gt iref_hg_ua)

* Sign check
* A negative current means the IP feeds the supply or the reference backwards,
* and it would still meet a lone max, so the run stops with an error instead.
let negative = (idd_hg_ua lt 0) + (idd_lg_ua lt 0) + (iref_hg_ua lt 0) + (iref_lg_ua lt 0)
if negative > 0
  echo "error: negative power-down current (uA): idd_hg $&idd_hg_ua, idd_lg $&idd_lg_ua, iref_hg $&iref_hg_ua, iref_lg $&iref_lg_ua"
  quit 1
end

echo "idd_hg_ua = $&idd_hg_ua"
echo "idd_lg_ua = $&idd_lg_ua"
echo "idd_ua = $&idd_ua"
echo "iref_hg_ua = $&iref_hg_ua"
echo "iref_lg_ua = $&iref_lg_ua"
echo "iref_pd_ua = $&iref_pd_ua"
.endc
.end
