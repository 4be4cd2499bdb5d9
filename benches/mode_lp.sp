* gracewake_lna LP change with a -40 dBm 5.5 GHz tone, EN held high, high gain
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* Plain trap as in the mode deck, with the step pacer of the wake-up deck around each
* LP edge, because an LP edge fires BOOST again
.option method=trap reltol=1e-3 cshunt=1e-17 klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures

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

* LP: low power from 25 ns for 115 ns
* The deck starts at the full-power operating point, so the first window only has
* to hold the 20 ns that the drift check reads. An LP edge fires PRE, which runs for
* up to 82 ns (ss_hot), and the gain moves while it does, so each LP window holds
* that, the script's 1 ns guard and its 20 ns drift and precharge span, with 12 ns
* to spare.
.param tlp1=25n twindow=115n tlp2={tlp1+twindow} tstop={tlp2+twindow}
vlp lpsel 0 pwl(0 0 {tlp1} 0 {tlp1+20p} {vdd} {tlp2} {vdd} {tlp2+20p} 0)
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer from 0.5 ns before each LP edge to 20 ns after it, past the pulse and BOOST
xpace1 pace1 step_pacer start={tlp1-0.5n} stop={tlp1+20n}
xpace2 pace2 step_pacer start={tlp2-0.5n} stop={tlp2+20n}

* stop time for the control block, where braces are not expanded
.csparam tstop = {tstop}

.control
set wr_vecnames
set wr_singlescale
tran 10p $&tstop 0 10p
let src = v(src)
let out = v(rfout)
let lp = v(lp)
let pre = v(xdut.xcore.pre)
wrdata mode_lp_tran.dat src out lp pre
rusage totiter traniter tranpoints time
.endc
.end
