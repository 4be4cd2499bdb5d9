* gracewake_lna S-parameters, 0.1 to 30 GHz, EN high, in both gain modes, full power and LP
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

* ports
vport1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
vport2 src2 0 dc 0 ac 0
rport2 src2 rfout 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.csparam vsupply = {vdd}

.control
set wr_vecnames
set wr_singlescale

* 50 MHz steps put 5.0, 5.5 and 6.0 GHz on the grid
ac lin 599 0.1e9 30e9
let src = v(src1)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp1.dat src p1 p2

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 599 0.1e9 30e9
let src = v(src2)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp2.dat src p1 p2

* low gain
alter vlg dc = $&vsupply
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 599 0.1e9 30e9
let src = v(src1)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp1_lg.dat src p1 p2

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 599 0.1e9 30e9
let src = v(src2)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp2_lg.dat src p1 p2

* LP, low gain
alter vlp dc = $&vsupply
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 599 0.1e9 30e9
let src = v(src1)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp1_lp_lg.dat src p1 p2

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 599 0.1e9 30e9
let src = v(src2)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp2_lp_lg.dat src p1 p2

* LP, high gain
alter vlg dc = 0
alter vport1 ac = 1
alter vport2 ac = 0
ac lin 599 0.1e9 30e9
let src = v(src1)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp1_lp.dat src p1 p2

alter vport1 ac = 0
alter vport2 ac = 1
ac lin 599 0.1e9 30e9
let src = v(src2)
let p1 = v(rfin)
let p2 = v(rfout)
wrdata sp2_lp.dat src p1 p2
.endc
.end
