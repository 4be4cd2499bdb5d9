* gracewake_lna noise figure, 5 to 6 GHz, EN high, in both gain modes, full power and LP
.include netlist/gracewake_lna.spice
.include benches/reference.spice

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

* source and load resistors are noiseless, so the input-referred noise is the LNA's own
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.csparam vsupply = {vdd}

.control
* ASCII rawfiles, because wrdata's header repeats some OSDI noise names and no longer
* lines up with the columns
set filetype = ascii

noise v(rfout) vsrc lin 21 5e9 6e9 1
setplot noise1
write noise.raw

alter vlg dc = $&vsupply
noise v(rfout) vsrc lin 21 5e9 6e9 1
setplot noise3
write noise_lg.raw

* LP, low gain then high gain
alter vlp dc = $&vsupply
noise v(rfout) vsrc lin 21 5e9 6e9 1
setplot noise5
write noise_lp_lg.raw

alter vlg dc = 0
noise v(rfout) vsrc lin 21 5e9 6e9 1
setplot noise7
write noise_lp.raw
.endc
.end
