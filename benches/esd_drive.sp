* gracewake_lna input ESD pair under a 5.5 GHz tone of {pin_dbm} dBm available, low gain, full power, EN high
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* pin_dbm comes from signoff (--at pin_dbm=...), as ramp_us does in the start-up deck.
* The EMF's peak for that power available from 50 ohm is sqrt(8 * 50 ohm * P).
.param pin={pin_dbm}
.param f0=5.5e9 vemf={sqrt(0.4*pwr(10, pin/10))}
.param tstop=30n tstep={1/(f0*40)}

* Gear, because trap stopped with a time step too small from 2.5 dBm up. Gear reads
* the small-signal gain 0.10 dB below trap at 4.5 ps steps.
.option method=gear reltol=1e-3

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

* low gain
vlg gainsel 0 {vdd}
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

vsrc src 0 sin(0 {vemf} {f0})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.csparam tstop = {tstop}
.csparam tstep = {tstep}

.control
set wr_vecnames
set wr_singlescale

* A diode's id carries its junction's charging current in a transient, so the
* conduction current is id less capcur.
save v(src) v(rfin) v(rfout)
save @d.xdut.xesdvdd.diodevdd_2kv[id] @d.xdut.xesdvdd.diodevdd_2kv[capcur]
save @d.xdut.xesdvss.diodevss_2kv[id] @d.xdut.xesdvss.diodevss_2kv[capcur]
tran $&tstep $&tstop 0 $&tstep

let src = v(src)
let rfin = v(rfin)
let out = v(rfout)
let ivdd = @d.xdut.xesdvdd.diodevdd_2kv[id] - @d.xdut.xesdvdd.diodevdd_2kv[capcur]
let ivss = @d.xdut.xesdvss.diodevss_2kv[id] - @d.xdut.xesdvss.diodevss_2kv[capcur]
linearize src rfin out ivdd ivss
wrdata esd_tran.dat src rfin out ivdd ivss
.endc
.end
