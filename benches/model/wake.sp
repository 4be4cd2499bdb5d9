* gracewake_lna wake-up in high gain with a -40 dBm 5.5 GHz tone, and both gain modes' operating points
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* EN rises 10 ns into the power-down, as in the wake-up bench. At 5 ns the
* transistor run at ff_cold stopped 0.4 ns after the edge on a time step of
* 1e-23 s (node nset, as BOOST rose), a numerical failure that the later edge
* does not meet. The fit reads the 1 dB point, at most 22.2 ns after EN (LP,
* ss_cold), and 20 ns of settled gain after it, so each run stops 55 ns after EN.
* The supply currents and the reference's load come from operating points, with EN
* high and low.
*
* Only high gain is woken. LG swaps the cascode's gate drivers and leaves G, its
* bias network and M1 as they are, so the low-gain setting takes the time constant
* of the high-gain run at the same power; run both ways, the low-gain constant
* read 0.5 % (ss_cold) and 2.7 % (ff_cold) above the high-gain one in full power
* and 1.7 % below it in LP (ss_cold, extracted), for twice the CPU time.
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
* has ended (BOOST lasts up to 17 ns in LP, at ss_cold)
xpace pace step_pacer start={ten-0.5n} stop={ten+20n}

.option method=trap klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures
.csparam vsupply = {vdd}
.csparam tstop = {tstop}
.csparam f0 = {f0}

.control
set wr_vecnames
set wr_singlescale
* reltol 2e-3 against 1e-3: the time constants moved by at most 0.5 % (ss_cold,
* where the gain lies near the 1 dB line for nanoseconds), at tt, ss_cold and
* ff_cold, and the runs took a third less CPU time (extracted)
option reltol=2e-3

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
wrdata wake.dat v(src) v(rfout) v(en)

* power-down, for the supply current before EN, in high gain and then low gain
alter ven dc = 0
op
let idd = -i(vdd)
let vpin = v(iref)
wrdata wake_off_op.dat idd vpin
alter vlg dc = $&vsupply
op
let idd = -i(vdd)
let vpin = v(iref)
wrdata wake_lg_off_op.dat idd vpin

* low gain, enabled
alter ven dc = $&vsupply
op
let idd = -i(vdd)
let vpin = v(iref)
let ipin = i(viref)
wrdata wake_lg_op.dat idd vpin ipin
.endc
.end
