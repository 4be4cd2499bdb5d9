* gracewake_lna single 5.5 GHz tone at three levels, EN high, in both gain modes
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* tone and levels: EMF amplitudes of 10, 20, 40 and 80 mV (-36, -30, -24 and -18 dBm
* available), each held for 16 periods
.param f0=5.5e9 tseg=2.9090909091e-9 level1=0.01 level2=0.02 level3=0.04 level4=0.08
.param tstop={4*tseg} tstep={1/(f0*40)}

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

* each step adds a tone in phase with the one before, so the EMF is one tone whose
* amplitude steps every 16 periods
vstep1 src step1 dc 0 sin(0 {level1} {f0} 0)
vstep2 step1 step2 dc 0 sin(0 {level2-level1} {f0} {tseg})
vstep3 step2 step3 dc 0 sin(0 {level3-level2} {f0} {2*tseg})
vstep4 step3 0 dc 0 sin(0 {level4-level3} {f0} {3*tseg})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.option method=trap
.csparam vsupply = {vdd}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

.control
set wr_vecnames
set wr_singlescale
* rshunt puts 1 TOhm from every node to ground. Without it the run at ff_hot with LP high
* met a singular matrix in the delay resistor chains and stopped on its first step.
option reltol=1e-3 rshunt=1e12

tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfin) v(rfout)
wrdata tone.dat v(src) v(rfin) v(rfout)

alter vlg dc = $&vsupply
tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfin) v(rfout)
wrdata tone_lg.dat v(src) v(rfin) v(rfout)
.endc
.end
