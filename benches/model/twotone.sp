* gracewake_lna two tones around 5.5 GHz, -30 dBm each, EN high, in both gain modes
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* 5.49 and 5.51 GHz repeat every 100 ns, which the window spans after 5 ns to settle
.param f1=5.49e9 f2=5.51e9 level=0.02 tsettle=5e-9 twindow=100e-9
.param tstop={tsettle+twindow} tstep={twindow/40000}

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

* enable held high
ven enable 0 {vdd}
ren enable en 200

* gain select, high gain first
vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

vtone1 src tone2 dc 0 sin(0 {level} {f1})
vtone2 tone2 0 dc 0 sin(0 {level} {f2})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.option method=trap klu
* KLU: with ngspice's default solver the model's low-gain run at ff_hot crawled at
* about 2.5 ps of simulated time a quarter second, for some fitted time constants
* and not for others a part in a million away, and its low-gain IIP3 at ss_cold
* read 3.43 or 3.68 dBm with two time constants that the run cannot see (EN is held
* high). With KLU both cards read 3.70 dBm at ss_cold and 3.04 dBm at ff_hot, every
* run took seconds, and the high-gain IIP3 stayed within 0.0001 dB.
.csparam vsupply = {vdd}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

.control
set wr_vecnames
set wr_singlescale
option reltol=1e-4

tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfout)
wrdata twotone.dat v(src) v(rfout)

alter vlg dc = $&vsupply
tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfout)
wrdata twotone_lg.dat v(src) v(rfout)
.endc
.end
