* gracewake_lna start-up: supplies ramp from 0 V over {ramp_us} with EN following, then a -40 dBm tone
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice

* Trapezoidal integration: gear damps the 5.5 GHz tanks numerically and read
* 0.3 dB low at 10 ps steps. reltol is loosened so that the step limits below,
* not the truncation error of the NQS devices, set the steps under the tone (as
* in the wake-up deck; the gain moves by under 0.1 dB). A short ramp runs on
* 10 ps steps throughout. A 10 us ramp cannot afford 10 ps steps, so it runs on
* steps up to 4 ns, and the pacing capacitor below holds the steps under the tone
* below about 12 ps.
.option method=trap klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures

.param tramp = {ramp_us*1u}
* The tone lasts 200 ns after a short ramp: EN follows VDD, so PRE fires during the
* ramp and ends up to 77 ns after it (ss_hot), and the script reads the last 100 ns
* for its drift and precharge checks. After a long ramp PRE ended microseconds
* before the tone starts, which leaves the 100 ns of the checks and 20 ns to spare.
.param twindow = {ramp_us < 1 ? 200n : 120n}
.param tstop = {tramp + twindow}

* VDD, the reference supply, its current and EN all rise from 0 V together. A fixed
* 100 uA here would hold VB and G at their bias from t = 0 and hide the start-up.
* The DC values are the final ones: op and ac use them, while the transient starts
* from the PWL values at time 0.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vref vref 0 dc {vdd} pwl(0 0 {tramp} {vdd})
iset nset 0 dc 100u pwl(0 0 {tramp} 100u)
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p
ven enable 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ren enable en 200

* high gain
vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

* the tone starts when the ramp ends
vsrc src 0 dc 0 ac 1 sin(0 6.325m 5.5g {tramp})
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer at 17 GHz from 2 ns before the tone's start to the end. Its truncation
* error keeps every step under the tone below about 12 ps (11.7 ps at ss_hot on the
* extracted core; a tenth of a tone cycle is 18 ps), and the script refuses coarser
* ones. Started with the tone, it let the first step under the tone reach 19.2 ps
* at ss_hot on the 10 us ramp, as the steps shrink only a few steps after the sine
* begins; 2 ns ahead, they are already small when the tone starts.
xpace pace step_pacer start={tramp-2n} stop={tstop+1n} freq=17g
* Breakpoints 3 and 2.5 ns before the tone, with no load on the circuit. The long
* ramp's 4 ns steps otherwise stepped over the pacer's start (from 3.06 ns before the
* tone straight to the tone's start, at tt), and the first steps under the tone
* were 19 to 104 ps at the five corners. After a breakpoint ngspice restarts on short
* steps, so the pacer takes hold before the tone.
vmark mark 0 pwl(0 0 {tramp-3n} 0 {tramp-2.5n} 1)
rmark mark 0 1meg

* stop time and ramp for the control block, where braces are not expanded
.csparam tstop = {tstop}
.csparam ramp = {ramp_us}

.control
set wr_vecnames
set wr_singlescale

op
let g = v(xdut.g)
let vb = v(xdut.xcore.xbias_vb)
wrdata startup_op.dat g vb

ac lin 1 5.5e9 5.5e9
let src = v(src)
let out = v(rfout)
wrdata startup_ac.dat src out

option reltol=1e-3
if ramp < 1
  let tmax = 10p
else
  let tmax = 4n
end
tran 1n $&tstop 0 $&tmax
let src = v(src)
let out = v(rfout)
let g = v(xdut.g)
let vb = v(xdut.xcore.xbias_vb)
let supply = v(vdd)
let pre = v(xdut.xcore.pre)
wrdata startup_tran.dat src out g vb supply pre
rusage totiter traniter tranpoints time
.endc
.end
