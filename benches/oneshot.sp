* gracewake_lna one-shot: boost and precharge pulses against the gate, EN rising at 10 ns
.include netlist/gracewake_lna.spice
.include benches/reference.spice
.include benches/pacer.spice
.option method=trap reltol=2e-3 xmu=0.4 klu
* KLU solves the matrix in a third of Sparse's time here, with the same figures
* Trapezoidal integration: once BOOST had run, gear held the steps near 2 ps at
* ss_cold on the extracted core (61 s against 6 s for the first 30 ns, G the same
* within 1.5 mV). xmu 0.4 damps trap's ringing on the 200 ohm LG input, where
* plain trap stopped at tt with a time step too small. reltol: with the RF card's
* NQS devices, 1e-4 set steps of a few picoseconds for no change in the pulse
* timing; 2e-3 against 1e-3 moved every figure by at most 0.07 ns (the ready
* time, at tt) and 0.001 mV at tt, ss_cold and ff_cold (extracted), for a sixth
* less CPU time.

vdd vdd 0 {vdd}

vref vref 0 {vdd}
* reference: kit PMOS mirror from its own supply, ammeter in series with the pin,
* and the pin's own capacitance
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

* EN rises at 10 ns. Its DC value is high, so the operating point gives G's final value.
ven enable 0 dc {vdd} pwl(0 0 10n 0 10.02n {vdd})
ren enable en 200

* high gain
vlg gainsel 0 0
rlg gainsel lg 200

* full power
vlp lpsel 0 0
rlp lpsel lp 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

* Step pacer, as in the wake-up deck: short steps from just before EN rises until
* the boost has ended
xpace pace step_pacer start=9.5n stop=26n

* supply value for the control block, where {vdd} would read the node
.csparam vsupply = {vdd}

.control
let vhalf = vsupply/2
op
let g_op = v(xdut.g)

* PRE ends 77 ns after EN at the latest (ss_hot), so 120 ns leaves 33 ns after it for
* a release kick on G to show in the ready time
tran 20p 120n 0 100p
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_boost_on when v(xdut.xcore.boost)=$&vhalf rise=1
meas tran t_boost_off when v(xdut.xcore.boost)=$&vhalf fall=1
meas tran t_pre_off when v(xdut.xcore.pre)=$&vhalf fall=last
let g_final = op1.g_op
meas tran g_end find v(xdut.g) at=120n
if abs(g_end - g_final) > 2m
  echo "error: G ends the run $&g_end V, more than 2 mV from its operating point $&g_final V"
  quit 1
end
* the offset is read 0.2 ns before BOOST falls, ahead of the release kick, which
* the wakeup bench reports as G's peak
let t_offset = t_boost_off - 0.2n
meas tran g_boost find v(xdut.g) at=$&t_offset

* clean-up time constant: G's error 2 ns and 12 ns after BOOST ends
let t_a = t_boost_off + 2n
let t_b = t_boost_off + 12n
meas tran g_a find v(xdut.g) at=$&t_a
meas tran g_b find v(xdut.g) at=$&t_b
let decay = abs(g_a - g_final) / max(abs(g_b - g_final), 1e-6)
* an error that does not shrink by 5 % in 10 ns reads as a 1 us time constant, which
* fails the margin, rather than as a figure that cannot be computed
let tau_ns = 10 / ln(max(decay, 1.05)) * (decay gt 1.05) + 1000 * (decay le 1.05)

* ready: the last time G is more than 5 mV from its final value, on either side,
* so that a gate settling from above its final value is timed as well
let gtime = time
let away = abs(v(xdut.g) - g_final) gt 5m
let t_ready = vecmax(gtime * away)
let boost_ns = (t_boost_off - t_boost_on)*1e9
let boost_end_ns = (t_boost_off - t_en)*1e9
let pre_ns = (t_pre_off - t_en)*1e9
let ready_ns = (t_ready - t_en)*1e9
let offset_mv = (g_boost - g_final)*1e3
let offset_abs_mv = abs(offset_mv)
let ready_margin = pre_ns - ready_ns
let cleanup_margin = pre_ns - boost_end_ns - 3*tau_ns
let margin_ns = min(ready_margin, cleanup_margin)
echo "boost_ns = $&boost_ns"
echo "pre_ns = $&pre_ns"
echo "ready_ns = $&ready_ns"
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "tau_ns = $&tau_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
