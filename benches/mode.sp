* gracewake_lna gain-mode change with a -40 dBm 5.5 GHz tone, EN held high
.include netlist/gracewake_lna.spice
.include benches/reference.spice

* Trapezoidal integration: gear damps the 5.5 GHz tanks numerically and read
* 0.3 dB low at 10 ps steps. reltol is loosened here so that the 10 ps maximum
* step, not the truncation error, sets the step: five times fewer points, and the
* settled gain moved by 0.04 dB against reltol=1e-4 on the extracted core at tt.
.option method=trap reltol=1e-3 cshunt=1e-17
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

* LG: low gain from 62 ns to 124 ns
* Each window is only 2 ns longer than the 60 ns that gracewake.mode needs, to keep
* the run short, because sign-off runs this deck at every corner.
vlg gainsel 0 pwl(0 0 62n 0 62.02n {vdd} 124n {vdd} 124.02n 0)
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

* -40 dBm available from 50 ohm: 6.325 mV peak open-circuit
vsrc src 0 sin(0 6.325m 5.5g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.control
set wr_vecnames
set wr_singlescale
tran 10p 186n 0 10p
let src = v(src)
let out = v(rfout)
let lg = v(lg)
wrdata mode_tran.dat src out lg
rusage totiter traniter tranpoints time
.endc
.end
