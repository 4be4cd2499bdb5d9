* gracewake_lna gain-mode change with a -40 dBm 5.5 GHz tone, EN held high
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* Trapezoidal integration: gear damps the 5.5 GHz tanks numerically and read
* 0.3 dB low at 10 ps steps. reltol is loosened here so that the 10 ps maximum
* step, not the truncation error, sets the step: five times fewer points, and the
* settled gain moved by 0.04 dB against reltol=1e-4 on the extracted core at tt.
.option method=trap reltol=1e-3 cshunt=1e-17 klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures
* cshunt: without 10 aF on every node plain trap stopped at ff_hot with a time step
* too small at the first step, on the node between the reference mirror and its
* ammeter. xmu 0.4 cured that but made the settled gain drift by 0.5 dB at ss_cold.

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

* LG: low gain for the middle one of three 35 ns windows
* The gain settles within 2.5 ns of an LG edge at every corner, and the mode script
* reads the last 20 ns of each window for its drift check (at least 30 ns a window).
.param twindow=35n tstop={3*twindow}
vlg gainsel 0 pwl(0 0 {twindow} 0 {twindow+20p} {vdd} {2*twindow} {vdd} {2*twindow+20p} 0)
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* stop time for the control block, where braces are not expanded
.csparam tstop = {tstop}

.control
set wr_vecnames
set wr_singlescale
tran 10p $&tstop 0 10p
let src = v(src)
let out = v(rfout)
let lg = v(lg)
wrdata mode_tran.dat src out lg
rusage totiter traniter tranpoints time
.endc
.end
