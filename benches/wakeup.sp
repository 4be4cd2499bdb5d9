* gracewake_lna wake-up from power-down with a -40 dBm 5.5 GHz tone
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* Trapezoidal integration: gear damps the 5.5 GHz tanks numerically and read
* 0.3 dB low at 10 ps steps. reltol is loosened here so that the 10 ps maximum
* step, not the truncation error, sets the step: five times fewer points, and the
* settled gain moved by 0.04 dB against reltol=1e-4 on the extracted core at tt.
.option method=trap reltol=1e-3

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

* enable: rises at 10 ns from a long power-down, drops for 40 ns at 450 ns and rises again
* The DC value is EN high, for the operating point and the small-signal gain.
ven enable 0 dc {vdd} pwl(0 0 10n 0 10.02n {vdd} 450n {vdd} 450.02n 0 490n 0 490.02n {vdd})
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

* Step pacer, apart from the circuit: a 125 GHz sine on 1 pF, switched on by a
* smooth window from just before each rising EN until the boost has ended,
* holds the steps there near 2 ps. On 10 ps steps trap rang at the boost's
* source node when BOOST switched, and with fast devices at -40 C the run
* stopped on a time step too small 0.5 ns after EN rose.
bpace pace 0 v = sin(2*pi*125g*time) * 0.5*(tanh((time-9.5n)/0.2n) - tanh((time-26n)/0.2n)
+ + tanh((time-489.5n)/0.2n) - tanh((time-506n)/0.2n))
cpace pace 0 1p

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

tran 10p 930n 0 10p
let src = v(src)
let out = v(rfout)
let en = v(en)
let g = v(xdut.g)
let boost = v(xdut.xcore.boost)
let pre = v(xdut.xcore.pre)
wrdata wake_tran.dat src out en g boost pre
rusage totiter traniter tranpoints
.endc
.end
