* gracewake_lna wake-up from power-down in LP with a -40 dBm 5.5 GHz tone
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* Plain trap with the step pacer, as in the wake-up deck. reltol 2e-3 rather than
* the wake-up deck's 1e-3 takes a fifth off the CPU time, and the gain, the wake and
* G's peak moved by at most 0.001 dB, 0.001 ns and 0.4 % at tt, ss_cold and ff_cold
* (extracted). The wake-up deck keeps 1e-3, where G's peak read 1.1 % lower.
.option method=trap reltol=2e-3 klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

* enable: one rise at 10 ns from a long power-down
* The DC value is EN high, for the operating point and the small-signal gain. The
* window is 200 ns, as in the wake-up deck: PRE in LP ends 82 ns after EN at the
* latest (ss_hot), then the wake script reads the last 100 ns, which leaves 18 ns.
.param ten=10n twindow=200n tstop={ten+twindow}
ven enable 0 dc {vdd} pwl(0 0 {ten} 0 {ten+20p} {vdd})
ren enable en 200

* high gain
vlg gainsel 0 0
rlg gainsel lg 200

* low power throughout
vlp lpsel 0 {vdd}
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 dc 0 ac 1 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer as in the wake-up deck, to 20 ns after EN because BOOST in LP lasts
* up to 17 ns (ss_cold)
xpace pace step_pacer start={ten-0.5n} stop={ten+20n}

* stop time for the control block, where braces are not expanded
.csparam tstop = {tstop}

.control
set wr_vecnames
set wr_singlescale

op
let g = v(xdut.g)
let pre = v(xdut.xcore.pre)
wrdata wake_op.dat g pre

ac lin 1 5.5e9 5.5e9
let src = v(src)
let out = v(rfout)
wrdata wake_ac.dat src out

tran 10p $&tstop 0 10p
let src = v(src)
let out = v(rfout)
let en = v(en)
let g = v(xdut.g)
let boost = v(xdut.xcore.boost)
let pre = v(xdut.xcore.pre)
wrdata wake_tran.dat src out en g boost pre
rusage totiter traniter tranpoints time
.endc
.end
