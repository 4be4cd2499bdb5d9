gracewake_lna datasheet
=======================

gracewake_lna is a 5.5 GHz low-noise amplifier for the receive path of a
duty-cycled IEEE 802.11a radio on IHP SG13G2. It gives at least 12 dB of gain
from 5 to 6 GHz at every corner, untrimmed, and comes back from power-down
within 14.4 ns at the slowest corner (sign-off run, extracted), so the
receiver can sleep between beacons. A low-gain mode
lowers the gain by about 12 dB for strong signals while the input stays
matched.

The core is an inductively degenerated cascode on the kit's RF MOS, with a
series Lf-Cf branch from the input gate to the cascode node that cancels the
input device's gate-drain capacitance. A mirror biases the gate through an
rhigh resistor. When EN rises a short boost drives the gate to its bias with a
copy of several times the reference current against a diode leg, and then a
narrow bypass gate around the resistor cleans up what the boost left. In
power-down a switch releases the IREF pin. The cascode is
split in three groups, and in low gain two of them steer three quarters of the
signal current to VDD.

Block diagram
-------------

::

              VDD ──────────────┬──────────────────────────┐
                                Ld ‖ Rd                    │
    RFIN ─┤├─ Lg ──┬── G ┌──────┴─────────── lna_core ─────┼────────────┐
         Cblk      │     │   D ── M2A (CGA), M2B (CGB)      │            │
                   Lf    │        │ X   M2C (CGC) → VDD     │ D ──┤├── RFOUT
                   │     │   Cf ──┤                        │    Cout
                   NF ───┤        M1 (gate G, Cex G-S)     │
                         │        │ S ── Ls ── VSS         │
    IREF ────────────────┤ lna_bias: pin switch, MB (+ MB2 in LP), Riso, bypass gate, boost, pull-downs
    EN ──────────────────┤ lna_oneshot: EN or an LP edge → ENB, BOOST, PRE
    LG, LP ──────────────┤ lna_mode: CGA, CGB, CGC drivers and RF grounds, LP gating
                         └─────────────────────────────────┘

The drawn core (lna_core, 155 x 142 um) holds the cascode, Cf, Cex, the bias
mirror with its pin switch and boost, the isolation resistor, the one-shot and the mode drivers with their
RF grounds. Lg, Ls, Lf and Ld are coils outside it (modelled with a Q of 10),
as are the output resistor Rd and the DC blocks Cblk and Cout.

.. image:: lna_core_layout.png
   :alt: lna_core as drawn

Ports
-----

======  =========  ==============================================================
Port    Direction  Description
======  =========  ==============================================================
RFIN    in         50 ohm RF input, DC-blocked by Cblk
RFOUT   out        50 ohm RF output, DC-blocked by Cout
EN      in         enable, CMOS level, high is active, low is power-down
LG      in         gain select, CMOS level, high selects low gain
LP      in         listen mode, CMOS level, high halves the core current
IREF    in         100 uA reference current into the IP, released in power-down
VDD     supply     1.08 to 1.32 V
VSS     supply     ground
======  =========  ==============================================================

Operating conditions
--------------------

============================  ==========================================
Supply                        1.08 to 1.32 V
Temperature                   -40 to 85 C
Reference current             100 uA, from a source whose compliance is VDD or less
Source and load               50 ohm
EN and LG edges               20 ps or slower
Devices                       sg13_lv, no trim
============================  ==========================================

Operation
---------

With EN low the IP draws at most 0.52 uA from VDD and 0.067 uA from the
reference (ff_hot), and its gates are pulled to VSS. When EN rises, BOOST
(7.9 to 12.8 ns) drives the gate to its bias, and PRE then closes the bypass gate
for 51 to 77 ns to clean up. The gain is within 1 dB of its final value after
10.6 ns at tt and 14.4 ns at the slowest corner, ss_cold, also after a 40 ns
power-down (sign-off run, pdown and wakeup benches, extracted). The wake-up
curve below shows the gain under a -40 dBm tone with EN, BOOST and PRE.

.. image:: datasheet_wakeup.png
   :alt: gain, EN, BOOST and PRE after enable

LG selects the mode. In high gain (LG low) the IP gives 15.99 dB at tt, in
low gain (LG high) 3.81 dB, and the input match and stability hold in both
modes. LG may change while the IP is enabled. The gain settles within 1 dB of
the new mode in 1.7 ns at tt and 2.5 ns at ss_hot (the worse of the two changes), and
right after LG falls the output dips for about a nanosecond before high gain
is reached (mode bench at tt, sign-off run, extracted). LG has no
effect in power-down. Low gain is meant for strong signals: in high gain the
transistors' IIP3 is -8.53 dBm at ff_hot, in low gain 2.06 dBm (two-tone run of
``make model-check MODEL_CORNER=ff_hot``, extracted).

.. image:: datasheet_mode.png
   :alt: gain through a mode change at tt

ESD protection at RFIN
~~~~~~~~~~~~~~~~~~~~~~

The integrator places the kit's diodevdd_2kv and diodevss_2kv at the RFIN pad,
with PAD on RFIN and their VDD and VSS pins on the IP's supplies. The pair is
part of the simulated top level, and the input match (Lg 2.60 nH, Ls 0.200 nH,
Cblk 2.0 pF) is tuned with its capacitance of about 55 fF in place. The 2 kV
rating is the kit's own and is not simulated here.

Every sign-off figure in this datasheet includes the pair. Against the
sign-off run before the pair and the LP hardware (extracted), the least S21
reads 12.96 against 13.00 dB and the worst S11 -8.62 against -8.55 dB, and
the largest NF rises by 0.06 dB to 2.69 dB at ss_hot, because the pair's
capacitance needs a longer Lg, whose loss adds noise (design notes, ESD pair
at the input). Under a 5.5 GHz tone in low gain at tt, the pair's
rectified current reaches 1 uA only at 9.1 dBm available, well above the
low-gain input 1 dB compression point of -7.1 dBm (``make esd-drive`` on the
present top level with LP low, extracted, 25 December 2026).

Low-power listen mode
---------------------

LP high puts a second diode, equal to MB, beside it in the mirror, so M1 runs
at about half its current while the receiver listens for beacons. LP and LG
combine freely, and LP is ignored in power-down. An LP edge while enabled
fires BOOST and PRE again, so the gate moves to its new bias at once.

==============  ==================  ==================  ==================  ==========
Setting         S21 at 5.5 GHz      Largest NF          Largest S11         Power, tt
                tt / worst          tt / worst          tt / worst
==============  ==================  ==================  ==================  ==========
High gain       16.10 / 14.63 dB    2.05 / 2.69 dB      -9.59 / -8.62 dB    10.01 mW
Low gain        3.88 / 2.55 dB      6.27 / 7.43 dB      -9.59 / -8.62 dB    10.01 mW
LP, high gain   14.06 / 12.79 dB    2.38 / 3.04 dB      -8.46 / -7.71 dB    5.81 mW
LP, low gain    1.86 / 0.67 dB      6.82 / 7.97 dB      -8.27 / -7.48 dB
==============  ==================  ==================  ==================  ==========

The worst corner is ss_hot for gain and NF and ff_hot for S11 (sign-off run,
sparam, noise and power benches, extracted). Power is measured at tt only, and
LP power in high gain. In LP and high gain the least S21 over the band is
11.06 dB and K stays above 3.0 from 0.1 to 30 GHz. A wake with LP high takes
13.2 ns at tt and 18.0 ns at ss_cold (sign-off run, wakeup_lp bench, extracted). After an LP edge the
gain is within 1 dB of the new setting in 13.3 ns at tt and 17.7 ns at ss_cold
(sign-off run, mode_lp bench, extracted), longer than our 10 ns goal, because BOOST runs its whole
length. The ss_cold figure carries about a nanosecond of numerical noise,
since the gain approaches the 1 dB line slowly there. LP S11 misses our -8 dB goal at ff_hot.

Performance
-----------

The table gives every row and goal of the sign-off configuration at its worst
corner and at tt, with the limit and the view that made it. "Extracted" means
the Magic extraction of lna_core with the top level around it, and "model"
means the Verilog-A model fitted at the same corner to the extracted core.
Every figure comes from one sign-off run (``signoff run
signoff/gracewake_lna.toml``, in ``.ci/run`` on a clean clone with an empty
HOME, 25 December 2026), whose values.csv the table is generated from by
``make datasheet``. The curves come from the same run, except the mode change,
which ``make datasheet`` runs at tt with ``signoff sim``. Rows marked stretch bind nothing, and a goal is our own
bound on a stretch row.

.. include:: datasheet_table.rst

The wake-up stretch row (50 ns) is met with 35.6 ns to spare. The boost offset
goal (15 mV) is missed at ff_cold and ff_hot; the attempts are recorded in the
design notes.

Figures that carry no row:

=================================  =====================  ==========  ========================================================
Figure                             Worst corner           At tt       Run, view
=================================  =====================  ==========  ========================================================
Active power, worse gain mode      11.89 mW (ff_hot)      10.01 mW    power bench at each corner, extracted
Active power in LP, high gain      7.02 mW (ff_hot)       5.81 mW     power bench at each corner, extracted
IIP3, high gain                    -8.53 dBm (ff_hot)     not run     ``make model-check`` two-tone, extracted
IIP3, low gain                     2.06 dBm (ff_hot)      not run     ``make model-check`` two-tone, extracted
=================================  =====================  ==========  ========================================================

The power bench takes the supply current from operating points at EN high.
Sign-off runs it at tt, and the figures at the other corners come from
``signoff sim signoff/gracewake_lna.toml power --corner C`` (design notes, LP
in the benches). The specification and our LP goal give power at tt only. S22
and the low-gain NF are printed-only rows of the table above.

The two-tone transistor runs use -30 dBm per tone at 5.49 and 5.51 GHz. The
model, fitted in the same run, reads IIP3 2.90 dB above the transistors in
high gain and 1.00 dB in low gain at ff_hot, where it is lowest (design notes,
Verilog-A model). Its cubic term is fitted from a few millidecibels of
compression, so the model's IIP3 moves by up to 0.5 dB between fits.

S-parameters
------------

The curves show all five corners, tt drawn bold, on the extracted core.

.. image:: datasheet_sparam_band.png
   :alt: S-parameters from 4.5 to 6.5 GHz, both modes

.. image:: datasheet_sparam_wide.png
   :alt: S-parameters from 0.1 to 30 GHz, both modes

.. image:: datasheet_nf.png
   :alt: noise figure from 5 to 6 GHz, both modes

K stays above 2.5 in high gain and above 31 in low gain from 0.1 to 30 GHz,
and \|delta\| stays below 0.998 (sign-off run, sparam, extracted).

Models for system simulation
----------------------------

``make s2p`` writes Touchstone files of the extracted core at every corner in
the four settings of LG and LP (build/s2p/gracewake_lna_CORNER_hg.s2p, _lg.s2p,
_lp_hg.s2p and _lp_lg.s2p, 0.1 to 30 GHz in 50 MHz steps, EN high). Use them for band and out-of-band work.

``make model`` compiles the Verilog-A model (model/gracewake_lna.va) with
OpenVAF into build/model/gracewake_lna.osdi. The model bench writes the fitted
card of each corner as model.spice in its run folder
(build/signoff/gracewake_lna/spec/model/CORNER/). The card defines a
subcircuit gracewake_lna with the IP's pins, so a receiver deck that loads the
.osdi and includes the card uses the model in place of the transistors. The
model carries S21, S11, S12, S22 and the NF at 5.5 GHz, a cubic term for
compression and IIP3, the wake-up time to within 1 dB, and the supply
current. It is fitted on 5.0 to 5.25 and 5.75 to 6.0 GHz and predicts S21 at
5.5 GHz within 0.03 dB at every corner (sign-off run, model bench, fitted to
the extracted core). The wake is fitted in high gain, and low gain takes the
high-gain time constant at the same power, since LG leaves the gate's bias as
it is.
The model carries the low-power listen mode in both gain modes, with its own
parameter sets fitted from runs with LP high, and predicts S21 at 5.5 GHz in
LP within 0.03 dB at tt, ss_cold, ff_cold and ff_hot (``signoff sim
signoff/gracewake_lna.toml model``, extracted).
It does not change its input match in power-down, has no AM-PM, switches
mode and power setting as fast as LG and LP move, and reads IIP3 about 3 dB high in high gain. In power-down its IREF pin draws
nothing, as the IP's does.
