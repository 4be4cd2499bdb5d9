* gracewake_lna LP change with a -40 dBm 5.5 GHz tone, EN held high, high gain
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* Plain trap as in the mode deck, with the step pacer of the wake-up deck around each
* LP edge, because an LP edge fires BOOST again
.option method=trap reltol=1e-3 cshunt=1e-17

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

* LP: low power from 30 ns to 150 ns
* The deck starts at the full-power operating point, so the first window only has to
* hold the settled gain. Each LP window lasts 120 ns, because PRE runs for up to about
* 75 ns after an LP edge and the gain moves while it does.
vlp lpsel 0 pwl(0 0 30n 0 30.02n {vdd} 150n {vdd} 150.02n 0)
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer from 0.5 ns before each LP edge to 20 ns after it, past the pulse and BOOST
bpace pace 0 v = sin(2*pi*125g*time) * 0.5*(tanh((time-29.5n)/0.2n) - tanh((time-50n)/0.2n)
+ + tanh((time-149.5n)/0.2n) - tanh((time-170n)/0.2n))
cpace pace 0 1p

.control
set wr_vecnames
set wr_singlescale
tran 10p 270n 0 10p
let src = v(src)
let out = v(rfout)
let lp = v(lp)
wrdata mode_lp_tran.dat src out lp
rusage totiter traniter tranpoints time
.endc
.end
