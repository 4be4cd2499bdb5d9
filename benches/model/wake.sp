* gracewake_lna wake-up with a -40 dBm 5.5 GHz tone and supply current, in both gain modes
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* EN rises 10 ns into the power-down, as in the wake-up bench. At 5 ns the
* transistor run at ff_cold stopped 0.4 ns after the edge on a time step of
* 1e-23 s (node nset, as BOOST rose), a numerical failure that the later edge
* does not meet. The fit reads the 1 dB point, at most 19 ns after EN (LP,
* ss_cold), and 20 ns of settled gain after it, so each run stops 55 ns after EN.
* The currents come from the operating point.
.param f0=5.5e9 ten=10e-9 tstop={ten+55e-9}

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefpin vref iref_mirror
viref irefpin iref dc 0
cpin iref 0 0.5p

* enable rises with a 20 ps edge; its DC value is high for the small-signal gain
ven enable 0 dc {vdd} pwl(0 0 {ten} 0 {ten+20e-12} {vdd})
ren enable en 200

* gain select, high gain first
vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 dc 0 ac 1 sin(0 6.325m {f0})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer, as in the wake-up bench, from just before EN rises until the boost
* has ended
xpace pace step_pacer start={ten-0.5n} stop={ten+16n}

.option method=trap klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures
.csparam vsupply = {vdd}
.csparam tstop = {tstop}
.csparam f0 = {f0}

.control
set wr_vecnames
set wr_singlescale
option reltol=1e-3

op
let idd = -i(vdd)
let vpin = v(iref)
let ipin = i(viref)
wrdata wake_op.dat idd vpin ipin
ac lin 1 $&f0 $&f0
let src = v(src)
let out = v(rfout)
wrdata wake_ac.dat src out
tran 10p $&tstop 0 10p
let idd = -i(vdd)
wrdata wake.dat v(src) v(rfout) v(en) idd

alter vlg dc = $&vsupply
op
let idd = -i(vdd)
let vpin = v(iref)
let ipin = i(viref)
wrdata wake_lg_op.dat idd vpin ipin
ac lin 1 $&f0 $&f0
let src = v(src)
let out = v(rfout)
wrdata wake_lg_ac.dat src out
tran 10p $&tstop 0 10p
let idd = -i(vdd)
wrdata wake_lg.dat v(src) v(rfout) v(en) idd
.endc
.end
