* gracewake_lna noise figure, 5 to 6 GHz, EN high
.include netlist/gracewake_lna.spice

vdd vdd 0 {vdd}

* reference current
vref vref 0 {vdd}
iref vref iref 100u
rref vref iref 200k
cref vref iref 0.5p

* enable held high
ven enable 0 {vdd}
ren enable en 200

* source and load resistors are noiseless, so the input-referred noise is the LNA's own
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

xdut rfin rfout en iref vdd 0 gracewake_lna

.control
set wr_vecnames
set wr_singlescale
noise v(rfout) vsrc lin 21 5e9 6e9 1
setplot noise1

* ASCII rawfile, because wrdata's header repeats some OSDI noise names and no longer
* lines up with the columns
set filetype = ascii
write noise.raw
.endc
.end
