* gracewake_lna wake-up from power-down with a -40 dBm 5.5 GHz tone
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* Trapezoidal integration: gear damps the 5.5 GHz tanks numerically and read
* 0.3 dB low at 10 ps steps. reltol is loosened here so that the 10 ps maximum
* step, not the truncation error, sets the step: five times fewer points, and the
* settled gain moved by 0.04 dB against reltol=1e-4 on the extracted core at tt.
.option method=trap reltol=1e-3 klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

* enable: rises at 10 ns from a long power-down, drops for 40 ns and rises again
* The DC value is EN high, for the operating point and the small-signal gain. Each
* EN-high window lasts 200 ns: PRE ends 77 ns after EN at the latest (ss_hot), and
* the wake script reads the last 100 ns of each window for its drift, gate and
* precharge checks, which leaves 23 ns to spare.
.param ten1=10n twindow=200n tdown=40n
.param ten2={ten1+twindow+tdown} tstop={ten2+twindow}
ven enable 0 dc {vdd} pwl(0 0 {ten1} 0 {ten1+20p} {vdd} {ten1+twindow} {vdd} {ten1+twindow+20p} 0
+ {ten2} 0 {ten2+20p} {vdd})
ren enable en 200

* high gain
vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 dc 0 ac 1 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer from just before each rising EN until the boost has ended (BOOST
* lasts up to 13 ns, at ss_cold). On 10 ps steps trap rang at the boost's source
* node when BOOST switched, and with fast devices at -40 C the run stopped on a
* time step too small 0.5 ns after EN rose.
xpace1 pace1 step_pacer start={ten1-0.5n} stop={ten1+16n}
xpace2 pace2 step_pacer start={ten2-0.5n} stop={ten2+16n}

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
