Design notes
============

These notes keep the failures met while building gracewake_lna, each with its
cause and the fix. The notes of the first cut, up to and including its recorded
runs, are from the first schematic (M1 and M2 on the plain MOS model, estimated
wire loads). The second cut, from "RF transistors" on, is judged on the
extracted core: Magic's capacitance extraction of lna_core with the hand-written
top, the Q = 10 coils and the DC blocks around it. Every figure there is from the
extracted core unless it says schematic.

First cut of the RF core
------------------------

We sized the core in a scratch ngspice loop (kit models at tt, then the five
sign-off corners) before drawing any schematic. The kit's PSP model gives M1
(80 x 2 um, L = 0.13 um) a Cgd of about 87 fF and a Cgs of about 105 fF at
7 mA, so Cgd1 is much larger than the plan assumed. Cancelling it at 5.5 GHz
needs Lf = 14.6 nH with Cf = 0.271 pF, which is 3.1 times Cgd1 rather than four
times. The branch's own series resonance still sits at 2.5 GHz, below the band,
so we kept the smaller Cf because a larger one pushed S11 out at ss_hot.
The re-tuned match is Lg = 2.77 nH, Ls = 0.234 nH, Cex = 0.176 pF,
Ld = 2.5 nH and Cout = 0.196 pF, found by a Nelder-Mead search on the worst
figure over the five corners.

Mirror ratio
------------

MB is one finger of M1, so the geometric ratio is exactly 80, but the core
draws 7.2 mA at tt rather than 8.0 mA. MB sits at VDS = VGS = 0.70 V while M1
sees about 0.50 V under the cascode, and the channel-length modulation of the
0.13 um devices takes about 10 % off the copy. We left it, since the gain and
noise rows hold with margin at 7.2 mA and the power row gains from it. The
mismatch run of the power bench spreads the core current from 6.6 to 7.8 mA.

Supply value in control blocks
------------------------------

The first power deck computed ``p_mw`` with ``{vdd}`` inside ``.control``.
ngspice does not expand braces there and read the node vector ``v(vdd)``, so
``p_mw`` became a vector as long as the transient. Decks now pass such values
with ``.csparam`` (``vsupply``, ``tstop``).

Start-up bench began with the bias up
-------------------------------------

The first start-up deck ramped VDD, EN and the reference supply, but the
100 uA source itself was fixed. At t = 0 it already pushed its current into MB,
so VB and G sat at 0.69 V before the ramp started and the row could pass
without the bias ever rising from zero. The reference current now ramps with
its supply, and the start-up script fails when VB, G or VDD is above 50 mV at
t = 0.

Noise file format
-----------------

``wrdata`` on the noise plot writes a header with more names than columns,
because the PSP model reports some noise sources twice under one name. The
reader refused the file (a column count mismatch), which is what it must do.
The noise bench now writes an ASCII rawfile, whose variable list matches its
values, and the noise script reads that.

Gear integration damps the tone
-------------------------------

With ``method=gear`` and 10 ps steps the settled transient gain at tt read
17.33 dB against 17.61 dB from the same deck's AC run, a 0.28 dB gap, close
to the 0.3 dB that the wake script allows. At 5 ps gear read 17.55 dB and
trapezoidal integration 17.62 dB, so the loss is numerical damping of the
5.5 GHz tanks. The wake-up and start-up decks use trapezoidal integration at
10 ps (17.64 dB), and the other transient decks keep gear.

Step size under the start-up tone
---------------------------------

The first start-up deck left the step to the truncation error alone, which let
single steps reach 19.7 ps under the tone, and the envelope code refused them
as coarser than a tenth of a cycle. A pulse source with 10 ps edges did not
force breakpoints as hoped, and one with a plateau forced sub-picosecond steps.
The deck now sets ``trtol=2``, which keeps every step under the tone below
11 ps while the ramp still runs on 1 ns steps. The envelope code also judged
the step just before the tone, because the script's start time (10 * 1e-6) was
one rounding below ngspice's breakpoint at 10 us. It now takes a sample within a
part in 1e9 of the start as the start.

Gate check under the tone
-------------------------

In the first wake run G ended 5 mV above its operating point when sampled at
one phase of the tone, because the 5.5 GHz signal rides on the gate. The wake
script compares the mean of G over whole tone cycles in the last 20 ns with
the operating point, which agrees within a fraction of a millivolt.

Recorded runs
-------------

Lf sweep (``make lf-sweep``, schematic, tt). S12 is best at the nominal Lf, and
the band-edge S11 trades between 5.0 and 6.0 GHz as Lf moves, so the nominal
value stays.

==========  ===========  ===========  ===========  ==========  =====  ========
Lf scale    S12 5.5 GHz  S11 5.0 GHz  S11 6.0 GHz  S21 least   K      gds2/gm2
==========  ===========  ===========  ===========  ==========  =====  ========
0.8         -41.85 dB    -7.58 dB     -16.54 dB    14.82 dB    1.44   0.054
0.9         -51.75 dB    -9.53 dB     -13.29 dB    15.25 dB    1.68   0.054
1.0         -53.24 dB    -11.42 dB    -11.59 dB    15.45 dB    1.92   0.054
1.1         -46.08 dB    -13.11 dB    -10.54 dB    15.53 dB    2.17   0.054
==========  ===========  ===========  ===========  ==========  =====  ========

M1 has gm = 55.0 mS and gds = 3.48 mS, M2 gm = 49.1 mS and gds = 2.66 mS, at
every point of the sweep, since Lf carries no DC.

One-shot capacitor ten times too large
(``scripts/variant_run.sh tests/faults/oneshot_cap_10x.patch wakeup tt``,
schematic). PRE stays high for about 400 ns, so the gain is still rising at the
end of both wake windows. The wake script refused the run (drift of 1.40 dB over
the last 100 ns of each window, and PRE at 1.11 V at the end), the wakeup bench
gave no figure, and the gain and wake rows failed as not measured.

Start-up CPU time (``signoff sim signoff/gracewake_lna.toml startup --corner
tt``, schematic, with ``trtol=2``). ngspice reported 27.6 s of analysis time for
the 10 ns ramp and 27.3 s for the 10 us ramp, with 97,000 and 106,000 time
points. The ramp itself costs about 10,000 points at 1 ns steps.

One-shot against the gate (``make oneshot``, schematic).

=========  ========  ==========  ======
Corner     PRE       Gate ready  Margin
=========  ========  ==========  ======
tt         39.9 ns   37.8 ns     2.1 ns
ss_cold    46.8 ns   47.0 ns     -0.3 ns
ss_hot     48.4 ns   47.3 ns     1.1 ns
ff_cold    32.5 ns   30.6 ns     1.9 ns
ff_hot     33.4 ns   30.5 ns     3.0 ns
=========  ========  ==========  ======

At ss_cold PRE ends 0.3 ns before G is within 5 mV of its final value. We kept
Cd, because the last few millivolts settle through Riso without moving the gain
by more than a few tenths of a dB, the wake rows hold at every corner (47.1 ns at
ss_cold), and a longer PRE would give up the 50 ns stretch row at ss_hot.

Bypass gate with the bypass held off (``scripts/variant_run.sh
tests/cases/bypass_off.patch wakeup ss_cold``, schematic). The gate charged
through Riso alone and the wake took 166 ns, with 17.2 dB of settled gain.

Bypass gate resistance (``signoff sim signoff/gracewake_lna.toml bypass
--corner ss_cold``, schematic). The first version of this deck let VB float on
its 100 uA while the sweep pulled G, so the switch dragged VB down with G and it
read 2.95 kOhm. VB is now held at the operating point of a second bias block
(0.773 V), and the gate stays under 1.39 kOhm for G from 0 to VB + 50 mV.
This was the first schematic's gate. The cell later gained BOOST, BOOSTL and
LPE, and the deck kept calling it with 8 of its 10 pins, so it stopped at
parse; the gate itself was narrowed to 2 and 4 um (Fast wake-up, below). On
the present pins the deck feeds the measured block from eight copies of the
bench mirror, with a servo that holds its VB at a second block's level, and
sweeps G again with LPE high, where only Mbp conducts (``signoff sim
signoff/gracewake_lna.toml bypass --corner C``, schematic):

=======  ==========  ==========  ==========  ==========  ============
Corner   VB          R max       VB in LP    R max, LP   VB drop, LP
=======  ==========  ==========  ==========  ==========  ============
tt       0.673 V     1.60 kOhm   0.602 V     1.57 kOhm   71.9 mV
ss_cold  0.749 V     3.95 kOhm   0.682 V     5.77 kOhm   66.4 mV
=======  ==========  ==========  ==========  ==========  ============

At ss_cold the narrow gate is above the first plan's 2 kOhm and above the 1.5
to 3 kOhm that plan v3 gave a series resistance in its place; the wake rows
hold at every corner (14.4 ns at ss_cold), and the figure is on the pending
list. VB falls by 66 to 72 mV in
LP, not the 30 to 45 mV estimated before. VB moved by under 0.1 mV during
each sweep.

Short power-downs (``scripts/variant_run.sh tests/cases/wakeup_pdown_10ns.patch
wakeup ss_cold`` and the 75 ns patch, schematic). The second wake took 47.07 ns
after 10 ns and after 75 ns of power-down, the same as after 40 ns, so the reset
of the delay capacitor holds for short gaps.

Fast and hot at low supply (``signoff sim signoff/gracewake_lna.toml BENCH
--corner ff_hot --at vdd=1.08 --samples 0``, schematic). S21 13.78 dB least,
S11 -9.81 dB largest, S12 -51.7 dB, K 1.80, NF 2.31 dB, gain 16.80 dB, wake
33.9 ns, power-down current 0.17 uA, and PRE 34.2 ns against a ready time of
32.9 ns. Every row holds at this crossing.

Passives against transistors (``make crossings``, schematic). Slow devices with
best-case passives give the shortest PRE against the slowest gate, and fast
devices with worst-case passives the reverse.

=============================  ========  ==========  =========  ========  ======  =======
Crossing                       PRE       Gate ready  S21 least  S11 most  Gain    Wake
=============================  ========  ==========  =========  ========  ======  =======
ss, bcs passives, -40 C, 1.08  32.2 ns   72.2 ns     14.04 dB   -10.0 dB  17.18   32.7 ns
ss, bcs passives, 85 C, 1.08   33.1 ns   58.5 ns     13.15 dB   -9.18 dB  16.33   33.2 ns
ff, wcs passives, -40 C, 1.32  47.9 ns   35.1 ns     16.52 dB   -10.2 dB  18.14   47.4 ns
ff, wcs passives, 85 C, 1.32   49.3 ns   35.2 ns     15.70 dB   -10.2 dB  17.42   48.6 ns
=============================  ========  ==========  =========  ========  ======  =======

With slow devices and fast passives PRE ends 25 to 40 ns before G is within
5 mV of its bias. The gain is already within 1 dB when PRE ends, and the rest
settles through Riso, so the wake still takes 33 ns. Every row holds at these
crossings (S12 at most -50.4 dB, K at least 1.77), so nothing was mended.

RF transistors
--------------

M1, MB and the three cascode groups are the kit's RF MOS (the sg13_lv_rf_nmos
symbol, rfmode=1). Sign-off simulates the extracted core finger by finger: Magic
writes one ng=1 device for each finger, and signoff gives it rfmode=1 and
pre_layout=0. That view takes the RF card's branch for fewer than three fingers
and drops the pre-layout overlap and fringe terms, so it reads differently from
the schematic's PCells.

The first cut's 2 um fingers would have made 160 RF devices for M1 and M2
alone, and the NQS model is slow in transients. We tried the finger view in a
scratch loop at tt before drawing (S-parameters and .noise, every finger its own
rfmode=1, pre_layout=0 device): with 4, 5, 8 and 10 um fingers S21, NF and S12
stayed within 0.5 dB of each other, while the input match moved down in
frequency as the fingers widened. A 30 ns slice of the mode deck took 6.2 s with
the PCells, 19.0 s with 68 fingers and 8.3 s with 31. So M1 is four PCells of
four 10 um fingers and every cascode PCell is four 10 um fingers at L = 0.2 um:
45 RF devices in the extracted core, 16 of them on G.

MB is one 2.3 um finger, not one of M1's fingers, because the mirror ratio must
stay near 80 with 100 uA of reference current. A 2 um finger copied about 96
times into M1's 10 um fingers (9.65 mA in the finger view), since the narrow
finger has the higher threshold, so MB was widened to 2.3 um. The core draws
8.44 mA at tt (``signoff sim signoff/gracewake_lna.toml power --corner tt``,
extracted).

Low-gain mode
-------------

The cascode is three groups with their sources on X: M2A (one PCell, always on
while enabled), M2B (three PCells, drain D, on in high gain) and M2C (three
PCells, drain VDD, on in low gain). lna_mode drives their gates with CGA = EN,
CGB = EN and not LG, CGC = EN and LG. The drivers are an inverter and two NOR
gates from ENB, so every cascode gate is low in power-down whatever LG is. Each
gate has a 1.4 pF cap_cmim RF ground against its own group. M1, its bias and X
stay the same in both modes, so the match and the neutralisation hold.

At tt the mode bench reads 16.22 dB in high gain and 4.13 dB in low gain, a
12.09 dB step, and each change settles within 1 dB in 1.7 ns (to low gain) and
1.2 ns (back), from ``signoff sim signoff/gracewake_lna.toml mode --corner tt``.
The low-gain NF is 5.7 dB at tt (noise bench), since three quarters of the
signal current is thrown away after M1.

The drawn core
--------------

``layout/lna_core.tcl`` draws the core in Magic from the kit's device
generators, 145 x 86 um. The bias, mode and one-shot devices sit in a column on
the left, each block an NMOS row on a hand-drawn substrate tie, a routing
channel and a PMOS row under an n-tap. The RF rows are on the right: M1's four
PCells in the lower row with MB and a dummy at the row's left end, and the
cascode groups above them (C, B, A from the left) on a shared X strap. G leaves
at the bottom edge and D at the top edge, with X, the guard rings and VSS
between them. Cgc, Cgb and Cga sit against their groups' gate straps, each
with its 20 Ohm damping resistor between strap and capacitor, and Cex and Cf
under the G strap. The script keeps every size in one block at its top,
and redrawing after a change of Cex and Cf took about 2 s.

Extracted capacitance of the core with the damping resistors
(``signoff extract signoff/lna_core.toml lna_core``), against the wire loads
that the first schematic assumed:

=====  ============  ==================  ==================
Net    Estimate      Extracted, to VSS   Extracted, all wire
=====  ============  ==================  ==================
G      20 fF         43.8 fF             92.2 fF
X      10 fF         7.6 fF              164.3 fF
S      15 fF         5.6 fF              67.1 fF
D      20 fF         10.3 fF             75.2 fF
NF     10 fF         4.2 fF              6.6 fF
=====  ============  ==================  ==================

"All wire" adds the coupling to other nets. The largest couplings are S to X
(52 fF), D to X (42 fF), G to X (21 fF, the X strap over M1's gate bars), D to
CGB (16 fF) and G to S (8.6 fF). The coupling from D to G is 0.001 fF, well
under the 0.3 fF that the floorplan aimed at. The extracted netlist has 16
rfmode=1 devices on G, one for each finger of M1, and 45 in all.

Tuning on the extracted core
----------------------------

The values tuned on the finger view before drawing (Lg 2.85 nH, Ls 0.213 nH,
Lf 23.9 nH, Ld 2.53 nH, Cout 0.25 pF, Rd 1.49 kOhm, Cex 0.14 pF, Cf 0.28 pF)
missed three rows on the extracted core, because the G to X wiring adds to
Cgd1 and the gate wiring moves the match. We re-tuned with a Nelder-Mead search
over the five corners on the extracted core (scratch runs, not committed), with
Cex and Cf redrawn afterwards. The result is Lg 2.77 nH, Ls 0.212 nH,
Lf 17.0 nH, Ld 2.28 nH, Cout 0.29 pF (13.4 um), Rd 750 Ohm (rppd 1 x 2.63 um),
Cex 8.76 um and Cf 17.43 um square. After the damping resistors were drawn,
Ld and Cout moved to 2.20 nH and 13.6 um (0.30 pF), which balances S22 at the
band edges between the slow corners (centre low) and the fast corners (centre
high): the worst band-edge S22 went from -6.70 to -7.04 dB in scratch sparam
runs on the extracted core.

==========  ================  ==============  ==================  ================
Corner      S21 least before  after           S11 largest before  after
==========  ================  ==============  ==================  ================
tt          14.33 dB          14.85 dB        -8.12 dB            -11.20 dB
ss_cold     13.88 dB          14.48 dB        -7.37 dB            -10.36 dB
ss_hot      12.49 dB          13.21 dB        -7.08 dB            -9.89 dB
ff_cold     15.68 dB          15.94 dB        -9.07 dB            -10.46 dB
ff_hot      14.42 dB          14.84 dB        -8.92 dB            -9.78 dB
==========  ================  ==============  ==================  ================

S12 at 5.5 GHz went from -38.4 to -40.4 dB before to -44.6 to -45.3 dB after.
"After" is from ``signoff sim signoff/gracewake_lna.toml sparam --corner C`` on
the redrawn core.

The output section ended with Rd at 750 Ohm rather than the 1.6 kOhm of the
plan. With the extracted D node the section needed the lower Q to hold S22 near
-8 dB at both band edges at every corner, and the gain still kept 1.2 dB over
its limit at ss_hot. In the sign-off run with the damping resistors and the
re-centred section, S22 reads -12.2 to -27.3 dB at 5.5 GHz and -7.0 dB at the
worst band edge (ff_cold at 5.0 GHz; ss_cold and ss_hot -7.1 dB at 6.0 GHz),
short of the -8 dB that the plan aimed at by 1 dB. S22 is not a locked row.

The schematic as a second view
------------------------------

The same rows on the schematic's PCells (``signoff sim
signoff/gracewake_lna.toml BENCH --corner C --schematic``), with the values
tuned on the extracted core and the damping resistors in:

=========  =========  ===========  =========  ======  ======
Corner     S21 least  S11 largest  S12        K       NF
=========  =========  ===========  =========  ======  ======
tt         14.93 dB   -7.98 dB     -43.3 dB   3.07    2.28 dB
ss_cold    14.77 dB   -9.18 dB     -43.3 dB   3.56    1.82 dB
ss_hot     13.57 dB   -8.72 dB     -43.6 dB   3.61    2.72 dB
ff_cold    15.20 dB   -7.45 dB     -42.9 dB   2.83    1.84 dB
ff_hot     14.22 dB   -7.12 dB     -43.2 dB   2.73    2.71 dB
=========  =========  ===========  =========  ======  ======

The schematic reads S11 up to 3.2 dB worse at 5.0 GHz, because the PCells carry
the pre-layout overlap and fringe capacitance that the extracted fingers drop,
and no wiring. The rows are judged on the extracted core, so the schematic
misses on S11 are not design misses, but they show how far the two views sit
apart.

Transient CPU time on the extracted core
----------------------------------------

The whole wakeup deck took 12 min 7 s at tt on the extracted core
(``signoff sim signoff/gracewake_lna.toml wakeup --corner tt``, with other runs
sharing the machine), with 264,000 time points, against about 93,000 that its
10 ps maximum step alone would need. The truncation error was setting the step
near 3.5 ps. With reltol loosened from 1e-4 to 1e-3 in the tone decks, a 120 ns
slice took 12,151 points and 38 s instead of 82,309 points and 208 s, and the
gain of the slice moved by 0.04 dB. The wake-up and mode decks now carry that
option, and the wake script still fails a run whose settled gain is more than
0.3 dB from the deck's own AC gain.

The start-up deck cannot use the 10 ps maximum step during a 10 us ramp (a
million points). Loosening reltol alone let the steps under the tone grow to
24 ps, which the envelope code refuses, and tightening trtol instead drove the
median step below 0.3 ps. ngspice also ignores an ``option`` changed between a
``stop`` and a ``resume``, and the netlist's ``.if`` on the ramp parameter did
not select the branch we expected. How the deck now paces its steps is under
"Start-up steps after the long ramp" below.

Failures met on the way
-----------------------

Wire loads in the drawn schematic. The first LVS of the drawn core failed with
"the schematic holds ideal elements", the cap_cpara wire loads. They left
lna_core.sch when the core was drawn.

Kit name from the shell. ``make gds`` wrote no GDS from a shell whose PDK named
another kit, because the Makefile took PDK from the environment and Magic loaded
that kit's technology. The Makefile now overrides PDK.

Noise groups on the extracted core. The noise script summed device shares by
name (``xcascode.xm1``), and Magic renumbers every device of the extracted core,
so the bench failed with a group that matched nothing. The script now also
selects devices by role from their nets in the simulated netlist (M1 is every
MOS whose gate is on G). A first role for M1 that also asked for the drain on X
caught only 8 of the 16 fingers, because Magic takes drain and source from the
layout, so roles select by gate only.

Symbol path in a new HOME. The review found that a second netlisting in an
empty HOME lost our three leaves. Here it did not repeat with HOME alone, but a
bare environment without PWD lost them on the first run, because the kit's
xschemrc reads PWD and stops before our own library path is appended. The
project's xschemrc now sets PWD when it is missing, and the Makefile runs
xschem with a HOME of its own under build/, so no per-user file takes part.
CI netlists twice in one empty HOME and fails on a missing symbol.

Damping resistors in the drawing. The first draw of Rgb failed LVS with CAPB
joined to VSS: the Metal3 climb of the CAPB driver line crossed the Metal3 pad
of the stack that ties Rgb's substrate ring to VSS. The climb now sits 1.6 um
left of the bar, clear of that stack. The same draw left a 0.18 um Metal1 notch
between Rga's ring and its link to the VSS pad (M1.b), closed by starting the
link on the ring's outer edge.

Crossings against the time limit. The first ``make crossings`` on the extracted
core stopped when the one-shot and wake-up runs at ss_bcs_cold passed the
design scripts' 20-minute limit per run, and a stopped run gives no figure.
The crossings now allow an hour a run.

Corners on the extracted core
-----------------------------

The sign-off run (``signoff run signoff/gracewake_lna.toml``, extracted) holds
every locked row at every corner. Wake-up and the one-shot at each corner:

=========  ========  ==========  ========  ============
Corner     PRE       Gate ready  Margin    Wake (worse)
=========  ========  ==========  ========  ============
tt         43.2 ns   38.5 ns     4.7 ns    42.8 ns
ss_cold    52.3 ns   50.1 ns     2.2 ns    52.6 ns
ss_hot     52.7 ns   49.4 ns     3.3 ns    52.0 ns
ff_cold    35.2 ns   30.3 ns     5.0 ns    34.8 ns
ff_hot     36.2 ns   30.2 ns     6.0 ns    35.5 ns
=========  ========  ==========  ========  ============

PRE and the ready time are from ``make oneshot`` on the core before the
damping resistors were drawn (tt repeated after them: 43.2 and 38.5 ns, the
same), the wake from the sign-off run with them. The extracted gate node is slower than the schematic's, and PRE now ends
after the gate is ready at every corner, but the wake at the slow corners is
52.6 ns, so the 50 ns stretch row is missed by 2.6 ns. The plan's answer is a
stronger precharge (a wider diode leg switched in by PRE), not a longer pulse.

Stronger precharge, three attempts (scratch copies of the schematic netlist,
one-shot bench at each corner, not committed). Each adds a boost pulse, BOOST,
that ends at about half of PRE (a second NOR on the delay node, skewed to a
low threshold), and shortens the delay resistor to 0.85 of its length so that
PRE, and with it the wake, ends earlier. The one-shot bench now takes the
ready time as the last time G is more than 5 mV from its final value on either
side, since a boost can carry G past it; with the present circuit, where G
approaches from below, it reads as before (37.6 ns on the schematic at tt).

1. An NMOS follower from VDD into G, gate on BOOST. At tt it carried G under
   5 mV past its final value and G was within 5 mV 11 ns after EN, but it
   stops near VDD minus its threshold,
   about 0.44 V at ss_cold against a final 0.755 V. There the last 0.3 V again
   came from IREF through the bypass gate, and PRE (40.8 ns) ended before G was
   ready; the wake read 41.0 ns at ss_cold and 34.3 ns at tt.
2. A PMOS switch and an rppd from VDD into G. It charged G in 6 ns at tt, but
   carried it 170 mV past its final value (the mirror diode carries the boost
   current at a higher VGS), and G had not come back when PRE ended: ready
   74 ns at tt against a PRE of 34.6 ns.
3. The plan's diode leg: the same PMOS and rppd (2.75 kOhm), with a diode of
   twice MB's width switched in while BOOST is high, so that the boost current
   meets its own diode. Fed into VB, the bypass gate limited G at ss_cold
   (ready 38.1 ns against a PRE of 40.8 ns). Fed into G, with the diode on G,
   the margin of PRE over the ready time was 3.4 to 15.5 ns at all five
   corners and at the crossings of slow devices with best-case passives
   (3.4 ns, against -46.7 ns for the present circuit there) and the reverse.
   That result depends on the slow falling edge of BOOST, which opens the
   diode before the PMOS turns off and tops G up: with both edges sharpened by
   a buffer, G sat 37 mV below its final value at ss_cold when the diode left
   and was ready only after 107 ns. The boost current follows VDD minus G through a
   resistor while the diode wants twice IREF, so the two agree only near tt.

The first two fail at some corners, and the third holds only through an edge
order that was not designed and that a buffer removes, so none was drawn. A boost current that tracks IREF (for example a PMOS copy of the
reference, which this mirror, fed by a sunk current, does not offer) would let
the diode leg hold VB at its final value as the plan intends. The wake row
(200 ns) holds with a wide margin; the 50 ns stretch row stays missed at
52.6 ns (ss_cold) and stands on the pending list.

Over ten mismatch seeds at tt the active power spreads from 9.51 to 11.65 mW
(10.26 mW nominal, -7 % to +14 %, inside the +-24 % budget) and the least S21
from 14.67 to 15.23 dB. The seeds draw different numbers since the damping
resistors were added (9.82 to 11.14 mW before), so the two spreads are two
samples of the same mismatch, not a change in the design. The
power-down current is worst at ff_hot, 0.35 uA.

Fast wake-up
------------

The wake now rests on three parts drawn in lna_bias and lna_oneshot, and no
longer on the length of PRE.

* Pin switch. Msw, a 20 um PMOS with its well on VDD, sits in series with the
  IREF pin and opens on ENB. In power-down the pin then draws only Msw's
  leakage, and Mpdvb still holds VB low behind it. The switch drops 37 mV at
  ss_cold and 42 mV at tt (schematic, enabled, 100 uA).
* Boost. BOOST comes from its own delay, Rd2 (rppd, about 50 kOhm) into Cd2
  (0.16 pF), reset by ENB and read by an inverter and a NAND, so it runs from
  EN until DLY2 crosses. While it is high, Mbs (8/0.35 um, gate on VB) carries
  about eight times IREF, Mpd and Mpo copy it 1:1 into G, and the diode leg
  Mleg (the same W and L as Mbs, on the RF card because it sits on G) takes it
  back, so G settles where Mleg's gate voltage equals VB. Mc, a PMOS with its
  gate on VSS, holds Mpd's drain one source-gate drop above ground, close to
  VB, so Mpd and Mpo see nearly the same VSD at 1.08 and at 1.32 V. BOOST ends
  in two steps: Mbsw opens Mbs's source and Mpu pulls PD to VDD, and two
  inverter delays later Mlsw opens the leg, so the leg always leaves last.
* Clean-up. PRE is now a three-input NOR of DLYB2, DLY and BOOST, so the
  bypass gate closes only when BOOST has ended and stays closed until DLY
  crosses. The bypass gate is narrow (2 and 4 um, 2.5 times narrower than
  before), so it costs under 1 dB of gain while PRE is high, and it removes what the boost
  left on G with a time constant of 10 to 18 ns. Cd grew from 0.5 to 0.72 pF
  so that PRE covers BOOST plus three of those time constants.

One-shot and wake-up at each corner on the extracted core. BOOST, PRE, the
5 mV ready time, the offset, the clean-up time constant and the margin come
from ``signoff sim signoff/gracewake_lna.toml oneshot`` at each corner (ns
after EN, offset in mV 0.2 ns before BOOST falls); the wake (worse of the two
wakes), G's peak over its final value after EN and the power-down pin current
come from the sign-off run.

=========  =====  =====  =====  ======  =====  ======  =====  ======  ========
Corner     BOOST  PRE    Ready  Offset  tau    Margin  Wake   G peak  Pin, PD
=========  =====  =====  =====  ======  =====  ======  =====  ======  ========
tt         9.6    61.7   19.5   +9.7    9.2    24.0    10.6   9.7     0.7 nA
ss_cold    12.8   75.2   34.7   -2.8    10.7   29.5    16.4   0.2     0.3 pA
ss_hot     12.0   75.9   35.0   -6.5    11.7   27.9    13.6   0.2     0.9 nA
ff_cold    7.8    49.8   8.4    +23.2   4.5    28.0    9.0    23.1    0.3 nA
ff_hot     8.0    50.5   15.4   +36.3   5.8    24.8    8.8    36.3    67 nA
=========  =====  =====  =====  ======  =====  ======  =====  ======  ========

The wake is 16.4 ns at worst (ss_cold), under the 25 ns target at every corner
and 33.6 ns inside the 50 ns stretch row, which has left the pending list. The
crossings (``make crossings``) were not run on the drawn fast wake. The
oneshot figures came from a trapezoidal deck: with gear the ss_cold run took
27 minutes in the sign-off run, and at the other corners it read BOOST and
PRE within 0.01 ns of the trapezoidal deck and the margin within 1.4 ns. The ten-seed offset run at
ss_cold was not run.

The price is in the match. Least S21 is 13.00 dB at ss_hot (14.68 dB at tt)
and S11 at worst -8.55 dB at ff_hot, against 13.21 dB and -9.53 dB before, and
the largest NF is 2.63 dB at ss_hot (sign-off run, extracted). The locked rows
hold; our own -9 dB for S11 is missed at ff_hot and stands on the pending list.

Failures met on the way, on scratch copies of the schematic netlist unless
named:

* BOOST was first a NOR on the slow ramp of the one-shot's own delay node. Its
  falling edge took several nanoseconds, which left the source and the leg
  fighting. BOOST now comes from its own short delay through an inverter and a
  NAND, and both edges are gate-sharp.
* With the boost switch in Mbs's drain, its drop put Mbs in triode at the slow
  corners and the boost fell short. The switch moved to Mbs's source.
* While BOOST was high the closed bypass gate loaded VB, which sagged and
  pulled G with it. PRE now waits for BOOST to end (the NOR's third input).
* A leg switched at its gate rather than its source gave offsets of the wrong
  sign at the fast corners, because the source then sat near triode. The leg
  is switched at its source.
* PRE first took ENB as its enable input and rose for 0.4 ns at every EN edge,
  before BOOST had risen. It now takes DLYB2, which is high in power-down and
  falls only when BOOST ends.
* Mbs on the RF card stopped the ss_cold transient with "timestep too small" on
  PD as BOOST rose. Mbs is not on an RF node and uses the plain card; the leg
  keeps the RF card.
* A leg of 24/1 um cost 0.5 dB of S21 at tt when idle, through its gate area on
  G. The leg and Mbs are now 8/0.35 um.
* The kit's PCells at L = 0.5 um put a gate contact strap 0.105 to 0.15 um from
  the source and drain strips on Metal2 (M2.b), in the plain MOS and in the
  rfnmos alike; 0.35 um draws clean. Mi4n at 0.7 um left Metal2 islands under
  the minimum area (M2.d), so the DLY2 inverter is 3 and 1 um.
* A series rppd (2.9 kOhm) between VB and the bypass gate, drawn, cost 0.8 dB
  of S21 at 5.5 GHz and moved S11 at 6.0 GHz to -7.4 dB at tt on the extracted
  core. The node between the resistor and the gate carried 17 fF of wiring
  coupling to G, and that capacitance through the resistor loaded G. Moving the
  resistor's spine away from G left 13 fF inside the bias block. The resistor
  was removed, and the bypass gate itself was made narrow enough to give the
  same resistance while PRE is high.
* The PMOS copy of 64/0.35 um hung about 40 fF of drain capacitance on G and
  cost 0.4 dB of S21 at tt (extracted core, with the copy's fingers taken out
  of a scratch copy of the netlist). It is now 24/0.13 um with G on its inner
  strips, the leg has G on its middle strip, and Lg went from 2.77 to 2.45 nH
  to bring S11 at 6.0 GHz back under -9 dB.

The offset on G when BOOST ends has a target of 15 mV at ss_cold. Recorded
attempts (oneshot-like deck, schematic, offset in mV at the end of BOOST):

=====================================================  =======  ======  =======  =======  ======
Attempt                                                ss_cold  ss_hot  tt       ff_cold  ff_hot
=====================================================  =======  ======  =======  =======  ======
1. Mbs and leg 48/1 um, copy 96/0.5 um                 -50.7    -40.1   -15.6    -3.5     +5.2
2. Mbs and leg 24/1 um, Mbs on the plain card          -30.8    -31.3   -10.7    +2.1     +4.0
3. copy 192/0.5 um                                     -23.0             -6.3              +5.7
4. Mc level shift (10 um), copy 64/0.35 um             +5.4     -15.3   -0.9     +11.8
5. Mc 14 um, copy 24/0.13 um (drawn)                   -9.3     -12.5   +6.8     +23.0    +33.5
=====================================================  =======  ======  =======  =======  ======

The first three fall short at the slow corners because Mpo runs at VDD minus
VB (0.33 V at ss_cold) while Mpd runs at its own source-gate drop (about
0.8 V), so Mpo gives less than Mbs takes. Mc equalises the two and met the
target at ss_cold (attempt 4). The drawn version trades some of that accuracy
for the capacitance on G: with the short copy the fast corners end BOOST up to
34 mV high, inside the 43 mV that 1 dB of gain allows, and the clean-up takes
the rest. The 15 mV goal at every corner stays on the pending list with these
attempts.


Benches and scripts for the fast wake
-------------------------------------

* Every deck's reference is now a kit PMOS mirror from its own supply, so the
  released pin stops at VDD. The model bench composes its decks in their own
  run folders, where the relative include of the reference was not found; it
  now names the decks' includes by full path and fails on a missing one.
* Two model benches started together collided on signoff's default output
  folder. Each corner now gets its own ``--out``, and ``make model-check``
  runs signoff without a pipe, which had hidden a failed bench.
* The model's IREF pin drew V/r_ref in power-down while the IP now draws
  nothing there. The pin's current is scaled by the EN step.
* The start-up tests failed once the script began reading its op and AC files,
  because the test data lacked them; the start-up deck read the old VB port,
  which is internal now, and reads the extracted net ``xbias_vb``.
* The pdown deck stops with an error on a negative supply or pin current, so a
  reference that feeds the supply backwards cannot pass the lone maximum.
* The first sign-off run after the merge read the model with a stale OSDI in
  the work tree, compiled before the model's equations changed, and every
  model figure was off (S12 exactly zero). ``make model`` rebuilds it; CI
  always builds it.
* The mode deck stopped at ff_hot with a time step too small at its first step,
  on the node between the reference mirror and its ammeter. The mode and
  oneshot decks now damp trap with xmu 0.4.

Ten mismatch seeds at ss_hot (``make mismatch-ss-hot SIM_JOBS=2``, extracted,
before the fast wake was drawn): least S21 12.91 to 13.20 dB (mean 13.09,
sigma 0.10), largest NF 2.63 to 2.67 dB (sigma 0.014) and power 7.55 to
8.52 mW (sigma 0.34). Every sample met the mismatch rows. Over ten seeds at tt
the fast wake's sign-off run reads least S21 14.53 to 14.82 dB and power 9.56
to 10.30 mW.

``make tt`` in a fresh clone with an empty HOME took 7 min 30 s with two jobs
(before the fast wake was drawn); every bench passed except startup, whose
probe of the internal VB came with the pin switch. On the drawn fast wake it
took 6 min 19 s with two jobs, while other runs shared the machine, and every
bench passed.

Clean-clone CI on the fast wake
-------------------------------

``.ci/run`` on a clean clone with an empty HOME (commit "Boost copy kept small
on G", 30 min 29 s) ended SIGNOFF FAIL for gracewake_lna, with every locked
row that gave a figure met, the faults caught, and these failures:

* wakeup at ss_cold passed the bench's 15 minutes while eight benches shared
  the machine. The bench now allows 30 minutes.
* The model's two-tone run at ss_cold passed the model bench's own 600 s. That
  limit is now 1800 s.
* mode at ss_cold: the xmu 0.4 damping made the settled gain drift by 0.5 dB
  and the drift check refused it. The deck now runs plain trap with cshunt
  10 aF, which reads ss_cold and ff_hot cleanly (``signoff sim`` mode,
  extracted: settling 2.4 and 1.2 ns).
* startup at ss_hot on the 10 us ramp: the first step under the tone is
  19.2 ps, over the script's tenth of a period (18.2 ps), so the run gives no
  figure. The pacer started with the tone, and its steps shrink only a few
  steps after its sine begins. It now starts 2 ns ahead of the tone, and the
  10 us ramp at ss_hot reads 14.51 dB with the tone's steps inside the limit
  (``signoff sim`` startup at ss_hot, ramp_us=10, extracted, 123 s of
  analysis).
* The model's wake run at ff_cold stopped 0.4 ns after EN rose, on a time step
  of 1e-23 s at the reference mirror's node, as BOOST rose. ngspice printed
  "tran simulation(s) aborted", exited 0 and wrote the points it had reached,
  so the script saw a flat gain and reported it as unsettled. The model's deck
  now raises EN at 10 ns, as the wake-up bench does, and the model script
  fails a run whose log says a transient was aborted. ``signoff sim`` model at
  ff_cold then gave a model_s21 error of 0.018 dB and a model IIP3 of
  -2.11 dBm (extracted).

With both fixes, ``.ci/run`` on a clean clone with an empty HOME took 17 min
(1017 s, of which the gracewake_lna sign-off's rows took 913 s) and ended
SIGNOFF OPEN for gracewake_lna, with every locked row met at every corner and
only the boost offset goal open, and SIGNOFF PASS for lna_core. The
datasheet's table and curves now come from that run.

After the ESD pair, the LP mode and the LEF view were merged, ``.ci/run`` on a
clean clone with an empty HOME took 28 min (1679 s, of which the
gracewake_lna rows took 1549 s) and ended SIGNOFF OPEN for gracewake_lna,
with every locked row met at every corner and three goals open on the pending
list (the boost offset, LP S11 and the LP settling), and SIGNOFF PASS for
lna_core with its lef check. The LP benches (wakeup_lp and mode_lp) and the
model's LP runs brought the time from 17 to 28 min, close to our 30 min.
A later clean-clone run of the same circuits (the route-inductance script and
the notes changed) took 30 min (1799 s, the rows 1697 s), with the same
verdicts and figures: the datasheet's table and curves generated from it are
the same files. The next clean-clone run (the power-over-corners record and
the Touchstone files in LP added, no circuit or bench changed) took 26 min
(1548 s, the rows 1416 s), again with the same table and curves, and a
third, after a clean-up of the mode and noise scripts that prints the same
figures, took 33 min (1987 s, the rows 1851 s) with the same table. The rows
took 1416 to 1851 s for the same decks, so the time varies by about 30 % from
run to run, and CI runs from just under to 10 % over our 30 min aim. The
aim stands on the pending list.

Failure: the README's results table still carried figures of an earlier
sign-off run (least S21 13.02 dB where the run behind the datasheet reads
12.96 dB, and the gain, S12, S22, start-up and mode gains), because the
datasheet's table is generated from values.csv while the README's rows were
copied by hand and were not copied again when the table was regenerated. Fix:
every README row, the datasheet's hand-written tables and the review table
were copied again from the same run's values.csv and bench logs.
The wake-up decks are the longest runs (554 to 809 s each, of the 1697 s),
then mode_lp (276 to 299 s) and the 10 us start-up ramps (219 to 253 s).

Recorded runs on the fast wake
------------------------------

``make lf-sweep`` had stopped working once the cascode was split, because it
probed M1 and M2 by their old single-device names; it now probes XM1a (one of
four M1 devices) and XM2A. On the schematic at tt with the current top it reads
S12 from -50.7 dB (0.8 Lf) to -41.4 dB (1.1 Lf), -43.5 dB at the drawn Lf.
``make route-inductance`` was rerun on the design with the ESD pair and the LP
hardware; its figures are under Route inductance at the cascode gates.

``make crossings`` stopped at once on the drawn fast wake: the design scripts'
deck builder rewrote the bench's include of the top level to an absolute path
but not the include of benches/reference.spice, which ngspice then looked for
in the run folder. The builder now makes every ``benches/`` include absolute.

``make datasheet`` and ``make s2p`` piped signoff's output through grep, so a
failed bench run left the target passing, as ``make tt`` once did. Both now
call signoff directly and fail with it.

These runs sit outside CI. Each was run on the extracted core.

Ten mismatch seeds at ss_hot (``make mismatch-ss-hot``): least S21 12.89 to
13.11 dB (sigma 0.062 dB), largest NF 2.61 to 2.64 dB, power 7.86 to
8.42 mW. Every seed holds the locked rows.

Ten mismatch seeds of the one-shot at ss_cold (``signoff sim
signoff/gracewake_lna.toml oneshot --corner ss_cold --samples 10``): G's offset
when BOOST ends spans -9.8 to +1.0 mV (sigma 3.5 mV), so at most 9.8 mV off
against our 15 mV. BOOST lasts 12.4 to 13.1 ns and the margin is 27.9 to
31.3 ns.

The wake-up deck at tt, as ``make tt`` configures it, rerun alone in ngspice
on one thread with ``/usr/bin/time`` while other runs shared the machine:
320 s of CPU time and 323 s of wall time for 93,221 time points (930 ns on
10 ps steps).

Trap ringing at the boost's source
----------------------------------

Failure: the transient decks on plain trap stopped on a time step too small
within a nanosecond of an edge at some points outside the sign-off corners:
the wake-up deck at the ff_wcs_cold crossing 0.5 ns after EN rose, the model's
wake run at ff_cold before it moved EN to 10 ns, and the one-shot deck at
ss_bcs_hot as BOOST ended. ngspice named EN, LG or the reference mirror's
output as the trouble node. Writing every boost node of the wake-up deck at
ff_wcs_cold showed where it starts: from BOOST's rise on, the boost's source
node SB, VB and PD alternated from one 10 ps step to the next with a growing
swing, which is trap's ringing on a stiff node. SB sits between Mbs and the
20 um switch Mbsw, which is in deep triode once BOOST is high, so its time
constant is well under a step. Options that act on every node did not cure it
(cshunt 10 aF, itl4 100, gmin, vntol, 20 fF on the EN and LG pins), and xmu
0.4 damped the tone and read the settled gain 2.1 dB low.

Fix: a step pacer apart from the circuit, as in the start-up deck, in the
wake-up, one-shot and model wake decks: a 125 GHz sine on 1 pF, switched on by
a smooth tanh window from 0.5 ns before each rising EN to 16 ns after it (past
the longest BOOST, 13 ns). It holds the steps there near 2 ps. On a copy of the
ff_wcs_cold wake-up deck run to 40 ns, the pacer ran clean in 60 s of CPU
time (250 GHz, about 1 ps, took 104 s).

Route inductance at the cascode gates
-------------------------------------

``make route-inductance`` adds a series inductance between each cascode gate
and its RF ground capacitor in the extracted netlist, and 35 pH in series with
the S strap, then runs the sparam bench at tt, ss_cold and ff_cold.

==========  =====  ==========  ==========
Gate route  K, tt  K, ss_cold  K, ff_cold
==========  =====  ==========  ==========
none        2.67   2.24        2.27
20 pH       2.00   1.47        1.59
50 pH       0.14   -0.57       -0.16
0.1 nH      -2.11  -2.53       -1.88
0.3 nH      -2.14  -2.48       -1.62
==========  =====  ==========  ==========

The low-gain K stays above 6 in every case, and the least S21 moves by at most
0.3 dB. The hazard is sharper than the plan's estimate: K falls below 1 near
35 pH, where the plan expected 0.1 nH to be safe. The drawn routes are 2.8 um
wide TopMetal1 links of about 5 um from each gate strap to its capacitor's
corner, plus the gate strap along its group, which we estimate at 5 to 15 pH,
so K held on the drawing as estimated, but with little margin.

Damping resistor. A scratch sweep with an ideal resistor in series with each
gate capacitor of the extracted core (0.1 nH in the route) read K of 1.48, 0.89
and 1.19 at tt, ss_cold and ff_cold with 10 Ohm, and 2.38, 1.88 and 2.01 with
20 Ohm. 20 Ohm moved the least S21 by under 0.1 dB, the high-gain NF by
0.03 dB (tt) and 0.04 dB (ss_hot), and S11 at ss_hot from -9.89 to -9.61 dB;
40 Ohm cost S11 another 0.25 dB at ss_hot and ss_cold, and the low-gain NF rose
by 0.45 dB with 20 Ohm. Each cascode gate now reaches its RF ground through a
20 Ohm rppd (one bar 10 um wide and 0.5 um long, Rga, Rgb and Rgc in
lna_mode), drawn beside its capacitor. The driver charges the capacitor, and
the resistor joins it to the gate strap, so the drivers' routes are unchanged
where they met a capacitor (A) and moved onto the capacitor's side where they
met a strap (B and C). The core grew from 142 x 82 to 145 x 86 um. The same
sweep on the redrawn core (``make route-inductance``, extracted):

==========  =====  ==========  ==========
Gate route  K, tt  K, ss_cold  K, ff_cold
==========  =====  ==========  ==========
none        2.78   2.59        2.59
20 pH       2.66   2.25        2.31
50 pH       2.43   2.01        2.08
0.1 nH      1.95   1.54        1.60
0.3 nH      0.43   0.07        0.41
0.5 nH      -0.12  -0.47       0.07
==========  =====  ==========  ==========

K now holds to between 0.1 and 0.3 nH, about ten times the estimated drawn
routes. Across that sweep the least S21 moves by at most 0.35 dB, mostly from
the 35 pH added to the S strap, and S11 stays under -9.9 dB.

The same target on the design with the ESD pair at RFIN and the LP hardware
drawn (extracted core, sparam bench; the script now also reads the LP runs):

==========  =====  ==========  ==========  ========  =============  =============
Gate route  K, tt  K, ss_cold  K, ff_cold  LP K, tt  LP K, ss_cold  LP K, ff_cold
==========  =====  ==========  ==========  ========  =============  =============
none        2.87   3.21        2.67        3.41      3.88           3.26
20 pH       2.92   2.86        2.70        3.48      3.98           3.33
50 pH       2.93   2.63        2.71        3.49      4.00           3.34
0.1 nH      2.74   2.14        2.35        3.52      3.54           3.36
0.3 nH      0.63   0.17        0.58        1.52      0.74           1.17
0.5 nH      -0.07  -0.49       0.12        0.25      -0.46          0.35
==========  =====  ==========  ==========  ========  =============  =============

K still holds to 0.1 nH at the three corners in full power and in LP, and
falls below 1 between 0.1 and 0.3 nH as before; in LP, with half the current,
K falls later (above 1 at 0.3 nH at tt and ff_cold). The low-gain K stays above
15. The least S21 moves by at most 0.31 dB, again mostly from the 35 pH on the
S strap, and S11 stays at -9.37 dB or better.

Our kit-rule script on the drawn core
-------------------------------------

``make kit-rules`` runs ``scripts/kit_rules.py`` on build/gds/lna_core.gds. It
reads the layer numbers from the kit's layer properties and measures LU.b (the
largest distance of any N+ point outside an NWell from a substrate tie) and the
wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR. On the drawn core
the largest LU.b distance is 3.58 um against 20 um, and no wide-metal space is
violated. Writing it showed two gaps in the kit's own deck, which we only
record: its wide-metal checks do not flag two wide lines facing each other
(two 1 um Metal2 lines 0.22 um apart passed), and its LU.b check flags an N+
shape only when the whole shape misses the tie area (a stripe reaching 39 um
from a tie passed). Our script catches both.

Crossings on the extracted core
-------------------------------

``make crossings`` runs the one-shot, the S-parameters in both modes, the
wake-up and the mode change on the extracted core (with the damping resistors)
at the four crossings of slow devices with best-case passives and the reverse.
The longest run, the one-shot at ss_bcs_cold, took about 24 minutes, so the
script now allows each run an hour. These runs used ngspice's default thread
count; the design scripts now set one thread per run.

===========  =========  ===========  ========  ====  ========  =======  =======  =====  =======
Crossing     S21 least  S11 largest  S12       K     Gain      Wake     PRE      Ready  LG step
===========  =========  ===========  ========  ====  ========  =======  =======  =====  =======
ss_bcs_cold  15.12 dB   -10.38 dB    -43.6 dB  2.90  16.26 dB  37.4 ns  36.8 ns  63.4   12.20
ss_bcs_hot   13.84 dB   -9.54 dB     -43.7 dB  3.21  15.02 dB  36.7 ns  36.7 ns  56.5   12.08
ff_wcs_cold  15.39 dB   -10.65 dB    -43.6 dB  2.38  16.86 dB  50.4 ns  51.2 ns  35.0   12.27
ff_wcs_hot   14.28 dB   -10.36 dB    -43.4 dB  2.58  15.83 dB  51.3 ns  52.6 ns  34.9   12.15
===========  =========  ===========  ========  ====  ========  =======  =======  =====  =======

S11 is the worse mode; the ready time is in ns after EN. In low gain S11 stays
at -9.54 dB or better and K at 18.9 or more, and the mode change settles in
0.8 to 2.2 ns. Every locked limit holds at the four crossings.

With slow devices and best-case passives PRE ends 20 to 27 ns before G is
within 5 mV of its final value, as the review expected (V4), yet the wake is
36.7 to 37.4 ns: the gate is close enough when PRE ends that the gain is
within 1 dB, and Riso removes the rest. With fast devices and worst-case
passives PRE is the longest, and the wake follows it to 50.4 and 51.3 ns,
past the 50 ns of the stretch row, which the sign-off corners already miss at
ss_cold and ss_hot.

On the drawn fast wake (``make crossings``, extracted, one thread per run):

===========  =========  ===========  ====  =======  =====  ======  =====  =======  ======  =======
Crossing     S21 least  S11 largest  K     Wake     BOOST  PRE     Ready  Offset   Margin  LG step
===========  =========  ===========  ====  =======  =====  ======  =====  =======  ======  =======
ss_bcs_cold  14.87 dB   -8.88 dB     3.05  13.6 ns  9.5    52.9    28.9   -3.4 mV  16.2    12.21
ss_bcs_hot   13.59 dB   -8.14 dB     3.24  10.6 ns  8.9    52.8    29.5   -12.4    14.5    12.12
ff_wcs_cold  15.25 dB   -10.68 dB    2.43  11.8 ns  10.8   72.4    11.4   +22.6    41.9    12.28
ff_wcs_hot   14.14 dB   -10.23 dB    2.60  12.0 ns  11.1   73.4    20.8   +36.4    41.3    12.17
===========  =========  ===========  ====  =======  =====  ======  =====  =======  ======  =======

Times are in ns after EN. The wake is within 25 ns at every crossing, and the
mode change settles in 1.2 to 2.2 ns. Every locked limit holds, with S11 at
ss_bcs_hot 0.14 dB inside the -8 dB row (our own -9 dB is missed there, as at
ff_hot). Two of the sign-off decks stopped on a time step too small at one
crossing each, always within a nanosecond of an edge on the 200 ohm EN or LG
input:

* The one-shot at ss_bcs_hot stopped 9.8 ns after EN. Its figures above come
  from the same deck with cshunt 10 aF, which, in the sign-off deck, made
  ss_cold and ff_cold stop instead, so the sign-off deck keeps plain trap with
  xmu 0.4.
* The wake-up at ff_wcs_cold stopped 0.5 ns after EN. With cshunt it stopped at
  the same place; with xmu 0.4 it ran to the end but read the settled gain
  2.1 dB under the AC gain, which the script refuses; with 20 fF on the EN and
  LG pins it ran through the first wake (11.8 ns, settled gain 0.13 dB under
  the AC gain) and stopped at the second EN edge. The wake after a 40 ns
  power-down at ff_wcs_cold was therefore not measured.

The sign-off decks ran clean at the five corners in the clean-clone CI run.

Start-up steps after the long ramp
----------------------------------

Failure: in the clean-clone CI run of the second cut, the 10 us ramp of the
startup bench did not finish within the bench's 30 minutes at ss_cold and
ff_cold, and took about 9 minutes at tt. That deck ran the long ramp with
trtol = 2 and reltol = 1e-4, so that the truncation error, not a maximum step,
kept the steps under the tone below a tenth of a cycle. On the extracted core
the NQS devices then drove the steps under the tone to about a picosecond
(201,000 time points at tt, against 26,000 for the 10 ns ramp).

Fix: a step pacer apart from the circuit, a 17 GHz sine source across a 1 pF
capacitor that starts with the tone. Its own truncation error holds every step
under the tone below about 15 ps (a tenth of a cycle is 18 ps) while the ramp
runs on steps up to 1 ns, and, unlike a breakpoint train, it does not drop the
integration to first order at each step. Both ramps now run with reltol = 1e-3
and default trtol. On the extracted core (scratch copies of the sign-off decks)
the 10 us ramp took 141 s at tt with 49,900 time points and 125 s at ss_cold,
with the largest step under the tone 14.6 ps and 13.4 ps. The gain after it
read 16.26 dB at tt, against 16.32 dB with the old deck and 16.26 dB after the
10 ns ramp, and 16.04 dB at ss_cold.

Verilog-A model
---------------

model/gracewake_lna.va is a narrow-band two-port around 5.5 GHz with the IP's
pins, so it drops into the same benches as the transistors. Every parameter
has a high-gain and a low-gain value (suffixes ``_hg`` and ``_lg``), and LG
blends between them through a 20 mV tanh step at half supply.

* Input: a series ``r_in`` and ``l_in`` from RFIN to an inner gate node, with
  ``c_in`` from there to VSS. The voltage on that node plays the part of M1's
  gate-source voltage v.
* Forward: a transadmittance ``gm_re + j gm_im`` at f0 from the gate node into
  an inner drain node, acting on ``v + a3 v^3`` and scaled by the wake state.
* Output: a parallel ``r_d``, ``l_d`` and ``c_d`` at the drain node, and a
  series ``c_out`` from there to RFOUT, so the output resonance shapes the gain
  across the band as it does in the circuit.
* Reverse: a transadmittance ``yr_re + j yr_im`` at f0 from the drain node back
  into the gate node.
* Noise: a white current at RFIN. A current there is a source EMF of i Rs, so
  ``noise_in`` = (F - 1) 4kT0/Rs gives the transistors' NF at 5.5 GHz from 50 ohm.
* Wake: a state w that follows EN with the time constant ``tau``. The supply
  draws ``idd_off + w (idd_on - idd_off)``, and IREF is a resistor ``r_ref``
  switched by EN, since the pin is released in power-down.

The model bench (``python -m gracewake.model``, one command bench in
signoff/gracewake_lna.toml) fits these at each corner from block runs on the
netlist that sign-off simulates, the extracted core with the top level:

1. the S-parameter bench: the input's series R and L and the output's series C,
   then the core's admittances (c_in, the two transadmittances and the drain
   tank), fitted on the band's grid points at least 0.25 GHz from 5.5 GHz
   (5.0 to 5.25 and 5.75 to 6.0 GHz). S21 at 5.5 GHz is then a prediction,
   and a port that is not a series resonance in the band fails the fit;
2. the noise bench: the NF at 5.5 GHz in each mode;
3. benches/model/tone.sp: one tone whose EMF steps through 10, 20, 40 and
   80 mV, 16 periods each, read over the last 8 periods with a Hann window.
   The gain against the amplitude across ``c_in`` is fitted to
   g0 (1 + 3/4 a3 A^2 + b A^4), so that the fifth order lands in b and a3 is
   the small-signal cubic;
4. benches/model/wake.sp: EN rises under a -40 dBm tone in high gain and the
   run ends 55 ns later. The time to the last point more than 1 dB from the AC
   gain is t1dB, and tau = t1dB / 2.22, so the model's gain is within 1 dB at
   the same time. Low gain takes the time constant of high gain at the same
   power (Bench cost, below). Operating points with EN high and low, in both
   gain modes, give the supply currents and the IREF pin's load.

It then runs the model in the S-parameter and noise benches and in
benches/model/twotone.sp (5.49 and 5.51 GHz, -30 dBm each, read over 100 ns),
and prints the S21 error at 5.5 GHz (the worse mode) and the IIP3 (the worse of
the two third-order lines). Since the fit does not see 5.5 GHz, the model_s21 row reads a real error: a
test fits a two-port with a bump in y21 at 5.5 GHz, which the band points cannot
see, and expects the 0.98 dB error it computes by hand. The transistor runs take
about 90 s a corner at tt, the wake run most of it.

Model bench at every corner (``signoff sim signoff/gracewake_lna.toml model
--corner C -j 1``, model fitted off 5.5 GHz to the extracted core before the
fast wake was drawn):

=========  =========  ==========  =========  =========  ==========  ======
Corner     S21 error  IIP3 high   IIP3 low   NF, high   a3, high    t1dB
=========  =========  ==========  =========  =========  ==========  ======
tt         0.018 dB   -2.51 dBm   4.32 dBm   1.85 dB    -3.21 /V2   42.9
ss_cold    0.013 dB   -0.62 dBm   3.56 dBm   1.53 dB    -2.34 /V2   52.6
ss_hot     0.012 dB   -2.71 dBm   2.76 dBm   2.35 dB    -3.37 /V2   52.5
ff_cold    0.027 dB   -2.74 dBm   3.98 dBm   1.42 dB    -3.37 /V2   34.8
ff_hot     0.023 dB   -5.51 dBm   3.00 dBm   2.17 dB    -5.74 /V2   35.5
=========  =========  ==========  =========  =========  ==========  ======

t1dB is in ns, high gain. On the drawn fast wake the model bench at tt reads
an S21 error of 0.011 dB, IIP3 -2.05 dBm in high gain and 4.24 dBm in low gain,
and t1dB 10.9 ns (``signoff sim`` model at tt, extracted). Across the band
(``scripts/model_check.py --band-only`` at every corner, before the fast wake)
S21 stays within 0.24 dB of the transistors and S11 within 2.4 dB.

The transistor two-tone run at ff_hot, where the model's IIP3 is lowest
(``make model-check MODEL_CORNER=ff_hot``, before the fast wake), reads
-8.75 dBm in high gain and 2.10 dBm in low gain at -30 dBm per tone, so the
model reads 3.25 and 0.91 dB high; at -24 dBm per tone the transistors read
-9.35 and 2.06 dBm. The transistors' high-gain IIP3 at ff_hot is within
1.25 dB of the -10 dBm stretch row.

The same run on the drawn fast wake (``make model-check MODEL_CORNER=ff_hot``,
extracted) reads -8.41 dBm in high gain and 2.14 dBm in low gain at -30 dBm
per tone, against the model's -4.99 and 3.40 dBm, so the model reads 3.41 and
1.26 dB high. At -24 dBm per tone the transistors read -9.05 and 2.13 dBm.
With the ESD pair at the input and the LP hardware drawn, the same run reads
-8.53 and 2.06 dBm at -30 dBm per tone (-9.13 and 2.04 dBm at -24 dBm), and
the model fitted in that run reads 2.90 and 1.00 dB high.
Across the band at ff_hot the model's S21 stays within 0.26 dB of the
transistors and its S11 within 1.4 dB. The sign-off run's model bench reads an
S21 error of 0.005 to 0.018 dB over the corners.

With the earlier fit at 5.5 GHz, model against transistors at tt (``make model-check``: the model bench at tt,
then scripts/model_check.py on its run folder):

====  =====  ========  ========  ========  ========  ======  ======
Mode  GHz    S21 tr.   S21 mod.  S11 tr.   S11 mod.  NF tr.  NF mod.
====  =====  ========  ========  ========  ========  ======  ======
high  5.00   16.26     16.58     -11.50    -11.15    1.81    1.85
high  5.25   16.56     16.68     -16.08    -15.41    1.81    1.85
high  5.50   16.35     16.35     -18.87    -18.87    1.85    1.85
high  5.75   15.74     15.67     -14.91    -15.78    1.91    1.85
high  6.00   14.88     14.77     -11.36    -12.02    2.02    1.85
low   5.00   4.02      3.91      -11.21    -10.79    5.22    5.54
low   5.25   4.27      4.18      -15.52    -14.90    5.33    5.54
low   5.50   4.12      4.12      -19.68    -19.68    5.54    5.54
low   5.75   3.65      3.79      -16.63    -17.39    5.82    5.54
low   6.00   2.94      3.22      -12.61    -13.02    6.18    5.54
====  =====  ========  ========  ========  ========  ======  ======

All figures are in dB. Over the band S21 stays within 0.32 dB of the
transistors, S11 within 0.9 dB, and the white noise source misses the NF's
slope by up to 0.64 dB at 6.0 GHz in low gain.

The same target ran benches/model/twotone.sp on the extracted transistors at
tt (about 4.5 minutes a mode and level). At -30 dBm per tone the transistors'
IIP3 is -5.56 dBm in high gain and 2.77 dBm in low gain, against the model's
-2.49 and 4.39 dBm, so the model reads 3.1 and 1.6 dB high. At -24 dBm per tone
the transistors read -7.57 and 2.55 dBm: their third-order lines grow faster
than the cube of the level there, which a cubic taken from single-tone
compression cannot follow. Both still meet the -10 dBm of the stretch row.
Treat the model's IIP3 as about 3 dB optimistic in high gain.

What the model leaves out: the input match does not change in power-down,
the cubic has no AM-PM (the tone run shows 4 degrees at -18 dBm in high gain),
a mode change is as fast as the LG edge, and the wake-up is first order. The
model's gain therefore rises from EN at once, while the transistors' supply
current is still under 6 % of its final value 10 ns after EN; only the 1 dB
time agrees. Outside 5 to 6 GHz use the
Touchstone files (``make s2p``).

Fault that moves the model (recorded with the earlier fit). tests/faults/ls_decimal_slip.patch types Ls as
2.12 nH instead of 0.212 nH. The sign-off fault run catches it on the s21 row.
The model bench on a patched copy at tt:

================  ==========  ==========
Figure            As drawn    Ls 2.12 nH
================  ==========  ==========
S21, 5.5 GHz      16.35 dB    5.11 dB
Model S21         16.35 dB    5.11 dB
Model S11         -18.87 dB   -4.19 dB
Model NF          1.85 dB     3.55 dB
Model IIP3, high  -2.49 dBm   17.92 dBm 
a3, high          -3.66 /V2   -0.056 /V2
================  ==========  ==========

Failures met on the way to the model:

* The first forward source was a current at RFOUT with a fixed complex gm.
  It met S21 at 5.5 GHz exactly but read 2.7 dB high at 6.0 GHz in high gain,
  because y21 carries the output resonance and the current source did not.
  The source now sits in series with the output branch.
* The first time constant came from the core current, which is within 10.9 %
  of its final value 30.3 ns after EN at tt while the gain needs 42.9 ns to
  come within 1 dB. The wake run now carries the tone and times the gain.
* The tone window's check for uniform steps refused ngspice's own linearized
  output, whose 9-digit times vary by a few parts in a million. It now allows
  one part in a thousand.
* The model bench first took its paths from the installed package, which
  points at the working checkout, so a patched copy of the project would have
  simulated the unpatched top level. Paths now come from the folder that
  signoff starts the bench in.
* The first ``make model-check`` stopped before its two-tone runs: it passed
  the run folder on as a relative path, which ngspice could not find from the
  run's own folder. The script now resolves it first.
* The first test of the model's IIP3 missed its closed form by 0.17 dB, because
  the closed form left out the fundamental's own compression and the return of
  the third-order line through y12. The closed form now carries the return, and
  the compression (0.05 dB) stays inside the test's tolerance.


ESD pair at the input
---------------------

The kit's diodevdd_2kv and diodevss_2kv sit at RFIN in the top level, with PAD
on RFIN and their VDD and VSS pins on the IP's supplies. Magic extracts no
device for them, so they stay kit cells outside the drawn core, like the coils.
Their models need no include of our own: the kit's cornerDIO.lib, which the
sign-off header loads at every corner (dio_tt, dio_ss or dio_ff), includes
sg13g2_esd.lib, and the model bench and ``make model-check`` compose their
decks on that header. The header of scripts/kitdeck.py loaded no diode library
and now loads cornerDIO.lib as well.

At 5.5 GHz, with the pad at 0 V and VDD at 1.2 V, the pair adds about 55 fF and
12 uS at RFIN. With the match as it was, that pulled S11 at 5.0 GHz up to
-7.73 dB at ff_hot, which misses the locked -8 dB, and pushed 6.0 GHz down.

Every attempt below was run with ``signoff sim signoff/gracewake_lna.toml
sparam --corner C --samples 0 -j 1`` (and ``noise`` where an NF is given) at
all five corners on the extracted core, with the values edited in the top
level. The figures are the worst over the corners. Cblk is a square
cap_cmim (36.5 um gives 2.00 pF).

=================================  =========  ==========================  ========  ===============================================
Cblk, Lg, Ls                       S21 least  S11 worst                   NF worst  Note
=================================  =========  ==========================  ========  ===============================================
2.00 pF, 2.45 nH, 0.212 nH         13.00 dB   -8.55 dB (ff_hot, 5.0)      2.63 dB   before the pair, sign-off run
same, with the pair                13.12 dB   -7.73 dB (ff_hot, 5.0)      2.59 dB   locked S11 missed
Lg 2.30, 2.35, 2.40 nH                        -6.89, -7.15, -7.43 dB                worse at 5.0 GHz
Lg 2.55 nH                         13.01 dB   -8.36 dB (ff_hot, 5.0)
Lg 2.65 nH                         12.88 dB   -9.06 dB (ff_hot, 5.0)
Lg 2.75 nH                         12.74 dB   -8.53 dB (ss_hot, 6.0)
3.76 pF, 2.44 nH                   13.01 dB   -9.30 dB (ff_hot, 5.0)
4.55 pF, 2.40 nH                   13.04 dB   -9.34 dB (ss_hot, 6.0)      2.61 dB   one-shot and wake moved, see below
5.40 pF, 2.35 nH                   13.08 dB   -9.25 dB (ff_hot, 5.0)
2.65 pF, 2.50 nH                   13.00 dB   -8.89 dB (ff_hot, 5.0)      2.64 dB   one-shot moved, see below
2.00 pF, 2.58 nH                   12.97 dB   -8.56 dB (ff_hot, 5.0)      2.67 dB
2.00 pF, 2.62 nH                   12.92 dB   -8.85 dB (ff_hot, 5.0)
Ls 0.225 nH, Lg 2.58 nH            12.87 dB   -8.66 dB (ff_hot, 5.0)
Ls 0.200 nH, Lg 2.58 nH            13.06 dB   -8.45 dB (ff_hot, 5.0)
**Ls 0.200 nH, Lg 2.60 nH**        13.04 dB   -8.59 dB (ff_hot, 5.0)      2.68 dB   kept
Ls 0.200 nH, Lg 2.62 nH            13.01 dB   -8.73 dB (ff_hot, 5.0)      2.69 dB
=================================  =========  ==========================  ========  ===============================================

A larger Cblk lets a shorter Lg carry the same reactance with less slope over
the band, and it gave the best match and the lowest NF. It cannot be used,
because the boost charges Cblk along with G at every wake. With 4.55 pF the
one-shot bench read an offset of -20.6 mV at tt (against +9.7 mV) and a margin
of 4.5 ns (against 24.0 ns), -14.2 mV and 5.2 ns at ss_cold, and the wake at tt
went from 10.6 to 13.4 ns. With 2.65 pF the offset at ss_hot went to -13.5 mV,
the margin at tt to 18.8 ns, and the deck stopped at ff_hot. Cblk therefore
stays at 2.00 pF.

With Cblk fixed, Lg alone trades S21 against S11: 2.58 nH keeps S11 but loses
0.03 dB of S21 at ss_hot. Ls 0.200 nH raises the gain enough that Lg 2.60 nH
keeps both. The longer Lg is a Q = 10 coil ahead of M1, and its loss raises
the largest NF by 0.05 dB at every corner. No match with Cblk at 2.00 pF
avoids that, so the NF's margin to 4.0 dB goes from 1.37 to 1.32 dB. Our own
-9 dB target for S11 stays missed at ff_hot, 5.0 GHz (-8.59 dB).

The re-tuned top against the sign-off run before the pair (both extracted).
"After" comes from ``signoff sim signoff/gracewake_lna.toml BENCH --corner C
--samples 0 -j 1`` with the sparam and noise benches:

=======  ================  ================  ==============  ===========  =========================
Corner   S21 least         S11 worst         NF worst        K least      S11 worst, low gain
=======  ================  ================  ==============  ===========  =========================
tt       14.68 / 14.73 dB  -9.49 / -9.56 dB  2.00 / 2.05 dB  2.88 / 2.87  -9.49 / -9.56 dB
ss_cold  14.28 / 14.32 dB  -9.75 / -9.44 dB  1.69 / 1.73 dB  2.70 / 3.20  -10.37 / -10.03 dB
ss_hot   13.00 / 13.04 dB  -9.23 / -9.10 dB  2.63 / 2.68 dB  3.35 / 3.34  -9.59 / -9.48 dB
ff_cold  15.81 / 15.88 dB  -9.20 / -9.35 dB  1.50 / 1.54 dB  2.68 / 2.67  -9.20 / -9.35 dB
ff_hot   14.69 / 14.75 dB  -8.55 / -8.59 dB  2.30 / 2.35 dB  2.52 / 2.51  -8.55 / -8.59 dB
=======  ================  ================  ==============  ===========  =========================

S12 stays at -44.0 +- 0.2 dB, \|delta\| at most 0.9973 in both modes, the
low-gain step 12.09 to 12.33 dB, K in low gain at least 31.5, and the worst
band-edge S22 within 0.02 dB of before (-7.02 dB at ff_cold). The low-gain NF
drops by up to 0.03 dB. The wake-up bench reads 10.69 ns and 16.02 dB at tt,
13.62 ns and 14.52 dB at ss_hot, and 8.68 ns and 15.85 dB at ff_hot (10.62,
13.62 and 8.82 ns before), the mode change settles in 1.68 ns (tt), 2.43 ns
(ss_cold) and 1.21 ns (ff_hot) as before, power is 10.01 mW at tt (9.98 mW,
with the shorter Ls's lower series resistance), the power-down current at
ff_hot is 0.488 uA as before, and the start-up bench reads 16.05 dB at tt and
16.92 dB at ff_cold after both ramps (15.96 and 16.81 dB before). The one-shot
bench reads the figures of before at ss_cold, ss_hot and ff_hot. The model
bench's S21 error is at most 0.025 dB at tt, ss_cold, ss_hot and ff_hot, and
its IIP3 falls by 0.5 to 1.6 dB (-2.52, -2.23, -2.78 and -5.50 dBm, against
-2.05, -0.58, -2.20 and -4.99 dBm). The -10 dBm stretch row holds, and we have
not traced the drop. Over the ten mismatch seeds at tt (``--samples 10``) the
least S21 reads 14.59 to 14.87 dB and power 9.59 to 10.33 mW (14.53 to 14.82 dB
and 9.56 to 10.30 mW before).

Failures met on the way, on the extracted core:

* The one-shot deck stopped with a time step too small at tt on node lg, 0.6 ns
  after EN rose, and at ff_cold it ran but read a clean-up time constant of
  15.2 ns and a margin of -3.8 ns, against 4.5 ns and 28.0 ns before. With the
  match as before it stopped at ff_cold instead. At tt either diode alone runs.
  The same deck with cshunt = 1e-17, as the mode deck has, ran all five corners
  on scratch copies and read the figures of before (margin 23.9, 29.4, 27.9,
  27.7 and 24.8 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, offsets within
  0.2 mV). That option is not in the oneshot deck yet, so the one-shot goals
  cannot be judged at tt and ff_cold until it is.
* The wake-up bench at ss_cold gave no figure: its drift check read 0.1003 dB
  over the last 100 ns of the first window against 0.1 dB. The gain's mean over
  each 10 ns from 300 ns on stays within 0.006 dB, so this is the trap ripple
  at 10 ps steps, which read 0.080 and 0.086 dB in the sign-off run before the
  pair. Taken without the drift check, the wake is 16.62 ns and the gain 15.81
  dB (16.43 ns and 15.74 dB before). A scratch copy with cshunt = 1e-17 passed
  (0.087 and 0.096 dB, wake 16.61 ns), which is no real margin either.
* The wake-up bench at ff_cold, and the wake run of the model bench there,
  stopped with a time step too small on lg 0.46 ns after EN rose. On scratch
  copies of the wake-up deck the stop comes without the pair as well, once Lg
  is 2.60 nH and Ls 0.200 nH, and with a plain 55 fF capacitor in place of the
  pair, while Lg 2.45 or 2.46 nH with Ls 0.212 nH runs. Trap at the EN edge is
  thus at the limit of what it integrates at ff_cold, whatever the input
  network. cshunt = 1e-17 and xmu = 0.4 stopped the same way, and gear ran past
  the edge (stopped by our time limit at 289 ns). The decks are unchanged, so
  the wake rows at ff_cold and the model rows at ff_cold give no figure with
  this top.

Margins against the sign-off run before the pair. Our aim was to keep every
margin of before the pair. The clean-clone sign-off run with the pair and the
LP hardware (the datasheet's table) against the clean-clone run before both,
on the extracted core, worst corner of each row: the largest NF reads 2.69
against 2.63 dB (ss_hot), the model's IIP3 -5.62 against -4.99 dBm (ff_hot),
the least S21 12.96 against 13.00 dB (ss_hot), power 10.01 against 9.98 mW
(tt), the power-down current 0.52 against 0.49 uA (ff_hot) and the model's S21
error 0.030 against 0.018 dB. K, the low-gain step and the mode settling moved
by under 0.01, the boost offset by 0.03 mV, and every other margin grew. The
mismatch rows read 10.88 against 10.30 mW and 14.35 against 14.53 dB, but the
LP devices shift what each seed draws: with the pair alone the ten seeds read
9.59 to 10.33 mW and 14.59 to 14.87 dB (above). The NF's loss is Lg's, as
worked out above, and only a larger Cblk avoided it, so the aim stays on the
pending list with these figures.

The ``make esd-drive`` target drives the input with one 5.5 GHz tone in low
gain (LG and EN high) at tt on the extracted core, stepped in available power
through signoff's ``--at pin_dbm=``. Each run is 30 ns of gear transient, and
gracewake.esd reads its last 10 ns: the transducer gain, each diode's
conduction current (ngspice's id less the junction's capcur), its mean and
peak, and the pair's share of the pad's current at 5.5 GHz. ``python -m
gracewake.esd --sweep`` then gives the level where either diode's rectified
(mean) current reaches 1 uA, interpolated in log current, and the input 1 dB
compression point against the gain at -30 dBm. The run below is ``make
esd-drive`` up to 10 dBm, with 8 to 9.5 dBm added by the same ``signoff sim``
command (``--at pin_dbm=8,8.5,9,9.5``) into the same folder:

========  ========  ===============  ===============  =======
Pin, dBm  Gain      VSS diode, mean  VSS diode, peak  Share
========  ========  ===============  ===============  =======
-30       3.77 dB   0.75 fA          30 fA
-10       3.32 dB   83 fA            0.55 pA
-5        2.16 dB   0.35 pA          1.7 pA
0         -0.43 dB  1.4 pA           6.9 pA
5         -4.18 dB  14 pA            73 pA
7.5       -6.24 dB  1.1 nA           9.2 nA
9         -7.55 dB  0.51 uA          5.9 uA           0.005 %
9.5       -8.00 dB  6.6 uA           78 uA            0.06 %
10        -8.47 dB  55 uA            558 uA           0.47 %
========  ========  ===============  ===============  =======

The VDD diode stays reverse biased at every level and carries only its 1.2 pA
of leakage. The VSS diode starts to conduct on the negative peaks of the pad's
swing, and its rectified current reaches 1 uA at 9.1 dBm available. Up to +5
dBm it carries no more than 14 pA, and even at 10 dBm its conduction is under
0.5 % of the pad's signal current, so 10 % of the signal current is not reached
in the sweep. The low-gain input 1 dB compression point is -7.1 dBm with the
pair in place, so the amplifier compresses about 16 dB before the pair conducts
and the pair plays no part in it.

Gear reads the gain 0.10 dB below trap at -30 dBm and 0.02 dB below at 0 dBm.
A trap run of the same deck up to 0 dBm (40 ns) put the compression point at
-7.3 dBm. Failures met on the way:

* Trap stopped with a time step too small from 2.5 dBm up, at the diodes and at
  the logic inputs, so the deck runs gear.
* The first deck read id alone and found 9 uA peaks and 6 % of the pad's
  current in the diodes at -30 dBm. In a transient, ngspice's id of a diode
  carries the junction's charging current, so the deck now writes id less
  capcur.
* signoff refused the deck while pin_dbm appeared only inside an expression.
  The deck now takes it as ``.param pin={pin_dbm}``.
* The LP pin, added to the top level later, was missing from the deck's call,
  so the deck stopped at parse and the figures above came from the top level
  before LP. The deck now holds LP low (full power). ``make esd-drive`` on the
  present top (extracted, tt, every level of the table) reads 1 uA rectified
  at 9.15 dBm and the low-gain P1dB at -7.07 dBm, as before; the gain at
  -30 dBm is 3.75 dB, and the VSS diode's mean current 0.46, 6.0 and 52 uA at
  9, 9.5 and 10 dBm. The sweep took 2318 CPU seconds.


Low-power listen mode
---------------------

LP high halves the core current for listening. A second diode MB2, equal to MB
(2.3/0.13 um, one finger, RF card), sits on VB with its source to VSS through
the switch Mlp, so IREF splits between the two diodes and M1 copies about half
of what it copies in full power. The switch closes on LPE, which lna_mode makes
as EN and LP (a NOR of ENB and the inverted LP), so LP does nothing in
power-down. LP moves VB by about 70 mV (0.673 to 0.602 V at tt, schematic),
and G would follow through Riso alone. The one-shot therefore takes LPE too: an edge
detector (LPE against a copy delayed by Rlp and Clp, XORed) makes a pulse P of
about 2 ns on each LPE edge, and P empties Cd and Cd2 through Mrlp and Mrlp2,
in parallel with the ENB resets. While P is high BOOST is already high (BOOST
is END and not DLY2), and when P ends BOOST and PRE run exactly as after a
rising EN.

=====  ====  ================================================================
Pin    Dir   Function
=====  ====  ================================================================
LP     in    CMOS level, high selects low power, ignored while EN is low
=====  ====  ================================================================

The pin order is ``G NF S D EN LG LP IREF VDD VSS`` on lna_core and ``RFIN
RFOUT EN LG LP IREF VDD VSS`` on gracewake_lna. Every bench holds LP low through
200 Ohm, as it does LG. The Verilog-A model carries LP in both gain settings
(The model in LP, below).

New devices:

=========  ==========================  ==============================================
Device     Size                        Role
=========  ==========================  ==============================================
MB2        2.3/0.13 um, RF card        LP diode, equal to MB
Mlp        10/0.13 um, 4 fingers       LP switch in MB2's source
Mlpp/Mlpn  2 and 1 um                  LP inverter (lna_mode)
Mlep1/2    2 um each, in series        NOR of ENB and LPB, gives LPE (lna_mode)
Mlen1/2    1 um each                   the NOR's pull-downs
Rlp, Clp   rppd 40/0.5 um, cmim 8 um   edge delay, about 21 kOhm and 0.1 pF
Mxp, Mxn   2 um                        XOR of LPE and its delayed copy, gives P
Mrlp       6/0.13 um, 2 fingers        empties Cd on P, three times Mrst
Mrlp2      2/0.13 um                   empties Cd2 on P, as Mrst2
=========  ==========================  ==============================================

Layout
~~~~~~

MB2 is placed between the dummy and MB in the input row. The dummy moved one
PCell to the left into the gap before the cascode row, so MB and M1 kept their
places. MB2 has MB's orientation, PCell and guard ring, and like MB it has the
other diode on one side and a device of the row on the other. A common-centroid
pair was not drawn, because each rfnmos carries its own guard ring and the row
has no room for two more. MB2's source leaves on Metal3 under the row on its
own line (SLP) to a new spine, and the extracted coupling from SLP to G is
0.6 fF. The LP gating, the edge detector and Mlp form a new MOS block at the
top of the column, with Rlp and Clp above it, and the two reset devices sit in
the mode block's NMOS row. Four new spines (SLP, LPEB, LPR and P) widen the
bus, so the RF side moved 4 um to the right, and the core is now 155 x 142 um
instead of 151 x 103 um. The core passes ``signoff run signoff/lna_core.toml``
(DRC, LVS and the core's S-parameter row) and ``make kit-rules``.

The LP edges
~~~~~~~~~~~~

``scripts/lp_edges.py CORNER --schematic`` runs the top level with EN low while
LP rises, falls and rises again, then raises EN with LP high, drops LP 150 ns
later and raises it again 150 ns after that. It prints the largest excursion of
every one-shot node in power-down and, for the wake and each LP edge, BOOST,
the end of PRE, the pulse, the lowest DLY and DLY2 inside it, and the time
after which G stays within 5 mV (schematic, gear).

======================================  ==============  ==============
Figure                                  tt              ss_cold
======================================  ==============  ==============
DLY, DLY2, BOOST, PRE, G in power-down  under 0.1 mV    under 0.1 mV
P in power-down                         1.9 mV          1.5 mV
P after LP falls, rises                 2.0, 1.7 ns     2.8, 2.6 ns
DLY lowest inside P                     -3.4 mV         -2.0 mV
DLY2 lowest inside P                    7.8 mV          7.7 mV
BOOST after LP falls, rises             9.4, 9.3 ns     12.5, 12.4 ns
PRE ends after LP falls, rises          59.1, 59.0 ns   70.1, 70.0 ns
G within 5 mV after LP falls, rises     9.6, 12.8 ns    27.6, 21.8 ns
VB in full power, in LP                 673, 602 mV     749, 682 mV
Drop across Mlp in LP (SLP)             3.2 mV          3.6 mV
======================================  ==============  ==============

An LP edge in power-down moves none of the one-shot's nodes, because LPE stays
low, and the cell keeps no state: every node of the detector is driven in both
modes and settles within the pulse. The switch drops 3.6 mV at ss_cold against
MB's 682 mV. Both delay capacitors are empty well inside the pulse at ss_cold,
so PRE after an LP edge is as long as after EN. In full power SLP floats up to
about 0.46 V behind the open switch.

LP figures
~~~~~~~~~~

The benches ran on a copy of the project with LP held high
(``scripts/variant_run.sh tests/cases/lp_high.patch BENCH CORNER``, extracted
core, high gain). The rows they print judge full-power limits and are not LP
goals. Our own LP goals are: least S21 at least 10 dB, NF at most 3.5 dB and
S11 at most -8 dB from 5 to 6 GHz, K above 1 and \|delta\| below 1 from 0.1 to
30 GHz at every corner, LP active power at most 6 mW at tt, and settling after
an LP change within 10 ns.

=======  ==========  =========  ===========  =====  ===========  ========
Corner   S21 5.5     S21 least  S11 largest  K      \|delta\|    NF most
=======  ==========  =========  ===========  =====  ===========  ========
tt       14.01 dB    12.61 dB   -8.22 dB     3.42   0.997        2.33 dB
ss_hot   12.76 dB    11.10 dB   -8.20 dB     3.72   0.997        2.99 dB
ff_hot   13.86 dB    12.72 dB   -7.47 dB     3.05   0.996        2.66 dB
=======  ==========  =========  ===========  =====  ===========  ========

K and \|delta\| are the worst values over the sweep. Gain falls by about 2 dB in
LP, less than the 3 to 4 dB the plan expected. S11 misses -8 dB at ff_hot
(-7.47 dB at 5.0 GHz), inside the -7.3 to -8.3 dB that the plan estimated for
the lower real part of the input. Ls was not re-tuned here.

Power at tt (``power`` bench): 4.73 mA and 5.80 mW in LP, against 8.21 mA and
9.97 mW in full power, so the LP goal of 6 mW is met with 0.2 mW to spare.

Wake and one-shot in LP (``wakeup`` and ``oneshot`` benches, LP high from the
start). At tt the gain is within 1 dB 13.2 ns after EN (13.91 dB settled). In
LP, LPE rises with EN, so P holds both capacitors for another 2 ns and BOOST is
that much longer than in full power.

=========  ======  =====  =====  ======  =====  ======
Corner     BOOST   PRE    Ready  Offset  tau    Margin
=========  ======  =====  =====  ======  =====  ======
tt         12.2    66.5   13.1   +16.2   n/a    53.4
ss_cold    16.6    81.5   36.1   +2.3    12.4   26.8
=========  ======  =====  =====  ======  =====  ======

At tt the deck stopped on trap with a time step too small (LG, 30 ps after
BOOST rose), so that row comes from the same deck on gear, run by hand on the
run's own netlist. There G is within 0.2 mV of its final value 2 ns after
BOOST ends, so the deck's clean-up constant cannot be read (it prints a 1 us
constant and a negative margin), and the margin given is PRE less the ready
time.

The boost copies VB's current, so in LP it carries half, and G still reaches
its target within BOOST: the offset is +2.3 mV at ss_cold, where BOOST is
shortest against the charge, and at tt G ends BOOST 16.2 mV high, an overshoot
that a longer BOOST would not reduce. BOOST was therefore not lengthened for
LP. The tt offset misses our own 15 mV bound by 1.2 mV.

Settling after an LP change while enabled (``scripts/variant_run.sh
tests/cases/lp_toggle.patch mode tt``, then ``scripts/lp_settle.py`` on its run
folder, extracted core, gear). The gain is within 1 dB of its new value
13.1 ns after LP rises and 13.3 ns after it falls. The 10 ns goal is missed.
While BOOST runs after the edge, the leg on G costs about 2 dB, and BOOST runs
its whole length (the pulse and then about 10 ns) even though G moves by only
70 mV. A change that lets P empty Cd alone, so that an LP edge fires PRE
without BOOST, was not tried.

Full power with LP low, against the commit before the LP cells (extracted,
tt): S21 least 14.660 against 14.677 dB, S11 largest -9.51 against -9.49 dB,
the wake 11.03 against 10.62 ns with 15.92 against 15.93 dB of gain, and in the
one-shot BOOST 9.67 against 9.59 ns, PRE 63.0 against 61.7 ns and the margin
25.2 against 24.0 ns (``signoff sim signoff/gracewake_lna.toml BENCH --corner
tt``). The wake is 0.4 ns slower. The LP cells add MB2's gate and drain to VB,
and at each wake MB2 also charges the floating SLP line, which is the likely
cause. It was not pursued further. At ss_cold, ss_hot and ff_hot the one-shot
deck gives BOOST within 0.1 ns and the offset within 0.1 mV of the fast-wake
table above, with PRE 1.2 to 1.5 ns longer. At ff_cold it stops on trap with a
time step too small on the mirror's output 20 ps after BOOST rises, where the
commit before runs (7.77 ns of BOOST, +23.2 mV, 28.0 ns of margin). 1 GOhm
from SLP to VSS did not help. The same deck on gear, run by hand on the run's
own netlist, gives 7.89 ns of BOOST, +23.2 mV and 27.2 ns of margin. The mode
deck at tt gives 15.92 dB, a 12.20 dB step and 1.69 ns of settling.

Failures met on the way:

* With the reset devices in the new block, DLY2's spine ran up beside ENB's
  and DLY2 gained about 13 fF (ENB's coupling alone went from 5.2 to 9.2 fF),
  so BOOST grew from 9.59 to 10.29 ns at tt in full power. In the boost block
  DLY2's track sat beside G's and picked up 3 fF from G. In the mode block
  BOOST was still 10.24 ns, so Cd2 went from 10.4 to 9.96 um and BOOST is back
  to 9.67 ns. DLY gained wiring in the same way, and PRE is 1.3 ns longer,
  which only adds to the margin, so Cd was kept.
* The one-shot deck (trap, xmu 0.4) stopped at tt with LP low on the first
  drawn version, with a time step too small on LG 50 ps after BOOST rose,
  while the commit before runs. cshunt of 10 aF moved the stop to BOOST's fall
  (on the mirror's input), and 20 fF on LP or 1 GOhm from SLP to VSS did not
  help. The final layout runs with LP low, but stops in the same place with LP
  high, so the deck stays that fragile.
* The mode deck with LP toggled stopped the same way on EN, on the mirror's
  output and on LG after LP edges, with xmu 0.4 and with 0.5 pF on EN, so the
  variant runs on gear. gracewake.mode then refused the LP window for its
  drift, because PRE runs for 65 ns after each LP edge and gear leaves about
  0.3 dB of ripple on the envelope. ``scripts/lp_settle.py`` prints the same
  settling with the drift beside it.
* ``scripts/lp_edges.py`` on trap and xmu stopped at the wake on the extracted
  core and at an LP edge on the schematic at tt, and now runs on gear.

The model in LP
~~~~~~~~~~~~~~~

The Verilog-A model now holds four parameter sets, one for each setting of LG
and LP. LP is read as a smooth step at half the supply, as LG is, and the card
names the LP sets with the suffixes ``_hg_lp`` and ``_lg_lp``. The model bench
runs each of its decks twice, once as written with LP low and once with the
deck's LP source set to VDD (in a second run folder ending in ``_lp``), and
fits every setting in the same way. It prints the LP figures with the prefixes
``lp_`` (high gain) and ``lg_lp_`` (low gain). ``s21_error_db`` is the worst of
the four settings, ``lp_s21_error_db`` the worse of the two LP settings, and
``iip3_dbm`` stays the full-power high-gain figure. The second pass doubles the
bench time, to 7.5 to 9.5 minutes a corner on the shared machine, most of it in
the two wake runs.

Model bench with LP (``signoff sim signoff/gracewake_lna.toml model --corner C
--samples 0 -j 1``, extracted core). The IIP3 columns are the model's.

=========  =========  =========  ==========  ==========  ==========  ==========
Corner     S21 error  LP error   IIP3 high   IIP3 low    IIP3 LP hi  IIP3 LP lo
=========  =========  =========  ==========  ==========  ==========  ==========
tt         0.016 dB   0.016 dB   -2.59 dBm   4.13 dBm    0.14 dBm    6.40 dBm
ss_cold    0.023 dB   0.023 dB   -0.91 dBm   3.62 dBm    0.99 dBm    5.40 dBm
ff_cold    0.003 dB   0.003 dB   -2.84 dBm   4.25 dBm    0.61 dBm    5.90 dBm
ff_hot     0.011 dB   0.011 dB   -5.45 dBm   3.10 dBm    -2.49 dBm   4.63 dBm
=========  =========  =========  ==========  ==========  ==========  ==========

The LP settings as the same runs fitted them from the transistors:

=========  ===========  ===========  =========  =========  ==========  ======
Corner     S21 LP high  S21 LP low   NF LP hi   NF LP lo   a3 LP hi    t1dB
=========  ===========  ===========  =========  =========  ==========  ======
tt         14.06 dB     1.86 dB      2.15 dB    6.13 dB    -1.66 /V2   13.2
ss_cold    13.98 dB     1.77 dB      1.76 dB    5.52 dB    -1.51 /V2   22.0
ff_cold    14.91 dB     2.64 dB      1.64 dB    5.16 dB    -1.51 /V2   10.7
ff_hot     13.92 dB     1.72 dB      2.50 dB    6.61 dB    -2.81 /V2   11.0
=========  ===========  ===========  =========  =========  ==========  ======

t1dB is in ns, LP and high gain. The worst S21 error falls in LP at every
corner and stays under 0.03 dB. Across the band
(``scripts/model_check.py --band-only`` on each of these run folders) the
model's S21 in LP stays within 0.21 dB of the transistors and its S11 within
0.34 dB. The white noise source misses the NF's slope by up to 0.75 dB at
6.0 GHz in low gain, as it does in full power. M1's cubic is smaller in LP
(a3 about -1.7 /V2 against -3.7 /V2 at tt), so the model's LP IIP3 in high
gain is 1.9 to 3.5 dB above full power.

Transistor two-tone with LP high at ff_hot (the twotone deck of
``scripts/model_check.py`` with LP set high, run by hand on the model bench's
ff_hot folder, extracted core, -30 dBm per tone): -5.23 dBm in high gain and
4.85 dBm in low gain, against the model's -2.49 and 4.63 dBm. The model
therefore reads 2.74 dB high in LP high gain and 0.22 dB low in LP low gain.

Between the first runs and the ones above, the tone deck gained rshunt (see
below). That moved the tone gains by about 1 mdB, yet a3 in LP high gain moved
by 4 % at tt and the full-power a3 by 11 % at ss_cold, so the model's IIP3
moved by 0.18 and 0.49 dB. The cubic comes from a few mdB of compression over
the two lower levels, and the model's IIP3 should be read to about 0.5 dB.

Failures met on the way:

* The transistor tone run with LP high at ff_hot stopped on its first step
  (time step too small at 46 fs, node nset) after its operating point met a
  singular matrix between segments of the one-shot's rppd delay chains. The
  same deck with LP low, and with LP high at the other corners, runs. The tone
  deck now sets rshunt to 1 TOhm, which moved the ff_hot high-gain tone gains
  with LP low by under 0.0001 dB.
* The model test of the closed-form IIP3 missed by 0.43 dB in LP low gain with
  a3 at -0.4 /V2, because with less gm the third-order line sank into the
  two-tone run's numerical floor. The test now takes -1.5 /V2 there.

LP in the benches
~~~~~~~~~~~~~~~~~

The sign-off benches now measure LP beside full power, so the LP figures come
from the same runs and netlists as the rows. After their full-power runs the
sparam and noise decks set LP high and sweep again in low gain and then in
high gain. ``gracewake.sparam --lp`` and ``gracewake.noise --lp`` read those
files (``_lp`` and ``_lp_lg``) and fail the run when one is missing. The power
deck prints ``p_lp_mw``, LP power in high gain with the mirror branch
included. Two short benches were added:

==========  ===========================================================  =============
Bench       Stimulus                                                     Per corner
==========  ===========================================================  =============
wakeup_lp   LP high throughout, EN rises at 10 ns, stop at 260 ns        about 3 min
mode_lp     EN high, high gain, LP high from 30 to 150 ns, stop 270 ns   about 4.5 min
==========  ===========================================================  =============

``wakeup_lp`` is read by ``gracewake.wake --window-ns 240``, because its one
window is 250 ns long instead of the 400 ns of the wake-up deck. That still
leaves the last 100 ns after PRE for the drift and precharge checks.
``mode_lp`` is read by ``gracewake.mode --lp``, which takes the LP column and
asks for 100 ns after each LP edge, since PRE runs for up to about 75 ns. Both
decks run plain trap with the step pacer of the wake-up deck from 0.5 ns
before each EN or LP edge to 20 ns after it. The window is 4 ns longer than in
the wake-up deck because BOOST in LP lasts up to about 17 ns at ss_cold. With
the pacer, trap ran through every LP edge at all five corners, where the
earlier LP variant of the mode deck had to fall back to gear.

Our own LP rows are stretch rows, each held by a goal:

==================  ========================  ===================  =======
Row                 Figure                    Goal                 Corners
==================  ========================  ===================  =======
lp_s21              sparam.lp_s21_min_db      at least 10 dB       all
lp_nf               noise.lp_nf_max_db        at most 3.5 dB       all
lp_s11              sparam.lp_s11_max_db      at most -8 dB        all
lp_stability_k      sparam.lp_k_min           at least 1           all
lp_stability_delta  sparam.lp_delta_max       at most 1            all
lp_power            power.p_lp_mw             at most 6 mW         tt
lp_settle           mode_lp.settle_ns         at most 10 ns        all
lp_wake             wakeup_lp.wake_ns         printed, 25 ns max   all
==================  ========================  ===================  =======

LP in high gain (``signoff sim signoff/gracewake_lna.toml BENCH --corner C
--samples 0 -j 1``, extracted core). S21 least, S11 and NF are over 5 to
6 GHz, K and \|delta\| the worst from 0.1 to 30 GHz, the wake and the settling
to within 1 dB. The settling is given after LP rises and then after it falls.

=======  =======  =========  ========  =====  =========  =======  =====  ============
Corner   S21 5.5  S21 least  S11 most  K      \|delta\|  NF most  Wake   Settle
=======  =======  =========  ========  =====  =========  =======  =====  ============
tt       14.07    12.64      -8.46     3.41   0.9966     2.38     13.16  13.08, 13.32
ss_cold  13.98    12.34      -8.37     3.88   0.9972     1.99     17.99  17.82, 18.78
ss_hot   12.80    11.12      -8.31     3.70   0.9966     3.04     16.43  16.05, 16.85
ff_cold  14.91    13.82      -8.55     3.26   0.9964     1.79     10.74  10.69, 10.88
ff_hot   13.92    12.76      -7.71     3.04   0.9956     2.71     11.00  10.70, 11.02
=======  =======  =========  ========  =====  =========  =======  =====  ============

Gains and NF are in dB, times in ns. LP in low gain from the same runs:

=======  =======  ========  =====  =========  =======
Corner   S21 5.5  S11 most  K      \|delta\|  NF most
=======  =======  ========  =====  =========  =======
tt       1.86     -8.27     38.3   0.9965     6.82
ss_cold  1.77     -8.58     41.5   0.9971     6.27
ss_hot   0.68     -8.22     38.7   0.9965     7.97
ff_cold  2.64     -8.30     38.4   0.9964     5.73
ff_hot   1.72     -7.48     35.8   0.9955     7.23
=======  =======  ========  =====  =========  =======

LP power at tt is 5.81 mW (4.74 mA from VDD), which meets 6 mW. The row
binds at tt only, as the full-power row does. At the other corners the same
bench prints 4.79 mW at ss_hot, 6.86 mW at ff_cold and 7.02 mW at ff_hot.
The power deck takes LP power from an operating point with EN and LP high,
after its two transients. With no tone the settled supply current is the DC
one: a third 600 ns transient gave 5.808 mW at tt against 5.809 mW from the
operating point, and it would have added a third of the deck's run time.
At ss_cold the power bench gave no figure: its first transient, full power
and the same as before the LP runs, had not finished when signoff's 30 minute
time-out stopped it. Both power rows bind at tt only.

A later look at that deck at ss_cold (its first 40 ns alone in ngspice) found
no oscillation: with no tone the output moves by under 0.01 mV, but gear keeps
steps near 2 ps from EN's edge on (16,852 points in 40 ns), so the two 600 ns
transients would need about 700,000 points. For the power at every corner the
power deck was run with operating points at EN high in all four settings in
place of the transients (tests/cases/power_op.patch, ``scripts/variant_run.sh
tests/cases/power_op.patch power CORNER``, extracted). At tt it reads 10.003
and 10.013 mW in high and low gain against 10.001 and 10.011 mW from the
sign-off run's transients, and 5.809 mW in LP as that run does:

=======  =========  ========  =========  ============  =========
Corner   High gain  Low gain  LP, high   LP, low gain  IREF
=======  =========  ========  =========  ============  =========
tt       10.00 mW   10.01 mW  5.81 mW    5.81 mW       99.3 uA
ss_cold  8.26 mW    8.26 mW   4.77 mW    4.77 mW       96.0 uA
ss_hot   8.19 mW    8.20 mW   4.79 mW    4.79 mW       97.3 uA
ff_cold  11.83 mW   11.84 mW  6.86 mW    6.86 mW       100.8 uA
ff_hot   11.88 mW   11.89 mW  7.02 mW    7.03 mW       101.2 uA
=======  =========  ========  =========  ============  =========

The sign-off deck now takes all four settings from operating points in the
same way (Bench cost, below), so ``signoff sim signoff/gracewake_lna.toml
power --corner CORNER`` prints this table's figures, and the variant patch is
gone. The power includes the mirror branch, and IREF is the bench reference's
current at each corner. The specification gives power at tt only; at the fast
corners the full-power figure stays under its 13 mW and LP power exceeds the
6 mW of our goal, which binds at tt only, as the plan sets it.

Two goals are missed and are on the pending list. LP S11 reaches -7.71 dB at
5.0 GHz at ff_hot (-7.48 dB in low gain), close to the -7.47 dB of the
variant runs before the ESD pair. The settling after an LP edge misses 10 ns at every corner,
from 10.88 ns at ff_cold to 18.78 ns at ss_cold. It tracks BOOST, which runs
its whole length after each edge while the leg on G costs about 2 dB. The
settled LP gain in the mode_lp deck is 13.96 dB at tt against 16.00 dB in
full power, a 2.04 dB step.

The full-power figures did not move. At tt the sparam, noise, power and mode
benches print the same values as the commit before the LP runs (for example
S21 least 14.714 dB, S11 most -9.589 dB, NF most 2.052 dB, 10.011 mW and
1.69 ns of mode settling), run with the same command on both commits.
The wake-up deck did not change, and ``gracewake.wake`` with its default
400 ns window reads the earlier commit's tt run exactly as that commit's own
script does (16.003 dB and 10.63 ns). The mode deck did not change either, and
the reworked ``gracewake.mode`` reads the same figures from its tt run.

LP S11 against the input match
------------------------------

LP S11 misses our -8 dB at ff_hot (-7.71 dB at 5.0 GHz) and holds it at
ss_hot (-8.32 dB at 6.0 GHz). With half the current the input's real part falls
and its resonance moves, so one match must serve both modes at both ends of
the band. Re-tune attempts with ``scripts/variant_run.sh`` and a patch of Lg and
Ls in the top, sparam bench at ff_hot and ss_hot, extracted:

=================  ==============  ==============  ==============  ==============  ==============
Ls, Lg             LP S11 ff_hot   LP S11 ss_hot   S11 ff_hot      S11 ss_hot      S21 least
=================  ==============  ==============  ==============  ==============  ==============
0.200, 2.60 nH     -7.71 dB        -8.32 dB        -8.62 dB        -9.03 dB        13.02 dB
0.220, 2.55 nH     -7.62           -8.35           -8.45           -9.57           12.87
0.230, 2.50 nH     -7.41           -8.16           -8.19           -9.33           12.85
0.240, 2.45 nH     -7.21           -7.97           -7.93           -9.08           12.82
0.200, 2.65 nH     -8.02           -8.10           -8.98           -8.75           12.89
0.200, 2.70 nH     -8.36           -7.87           -9.36           -8.47           12.82
0.190, 2.75 nH     -8.57           -7.45           -9.63           -7.95           12.82
0.200, 2.80 nH     -9.07           -7.39           -10.16          -7.90           12.67
=================  ==============  ==============  ==============  ==============  ==============

The least S21 is at ss_hot. A longer Ls raises LP's real part but pulls the
match up in frequency and loses S11 at 5.0 GHz in both modes. A longer Lg
trades ff_hot against ss_hot. Lg 2.65 nH meets -8 dB in LP at both corners,
by 0.02 and 0.10 dB, but takes 0.13 dB from the least S21's margin over the
locked 12 dB and 0.3 dB from full-power S11 at ss_hot. It was not run at the
other corners, and the drawn top keeps Lg 2.60 nH, which favours the locked
rows. The LP S11 goal stays on the pending list.

Settling after an LP edge
-------------------------

Our goal is the gain within 1 dB of the new setting at most 10 ns after an LP
edge while enabled. Three attempts, each with the mode deck toggling LP in
place of LG (tests/cases/lp_toggle.patch, on gear), at tt on the extracted
core, run with ``scripts/variant_run.sh``:

=============================================  ==========  ===============
Attempt                                        Into LP     Back to full
=============================================  ==========  ===============
BOOST and then PRE on each LP edge (as drawn)  13.1 ns     13.3 ns
PRE alone (Mrlp2's gate tied to VSS)           5.3 ns      10.3 ns
PRE alone, bypass gate twice as wide           3.0 ns      12.5 ns
=============================================  ==========  ===============

The first row predates the ESD pair at the input, the others include it.
With BOOST, the leg on G costs about 2 dB for BOOST's whole length, which is
sized for a wake from 0 V, not for the 45 to 70 mV that VB moves on an LP edge.
Without BOOST the change into LP settles in 5 ns, but the change back still
takes 10.3 ns, because the bypass gate slows G's rise and loads it while PRE
runs; a wider gate loads G more and is slower still. No attempt meets 10 ns,
so the goal stays on the pending list. The drawn one-shot keeps BOOST on LP
edges, as the plan has it; PRE alone is the closest candidate if the plan
changes. With the drawn one-shot the mode_lp bench reads 10.9 ns (ff_cold) to
18.8 ns (ss_cold) for the worse edge (LP in the benches, above).

LEF view
--------

``make lef`` reads the drawn core's GDS back into Magic and writes its
abstract with ``lef write -hide``, so each port is a pin on its own metal and
everything else is obstruction. signoff/lna_core.toml names it, and the core's
sign-off judges its size, its pins and that no metal lies outside a pin or an
obstruction.

Failure: D's pin sat at the top of the RF rows, about 17 um under the cell's
top edge once the column grew above them, and the obstruction of Metal3 to
TopMetal1 covered the whole outline, so a router could not reach D from outside
the abstract. Fix: a 1 um Metal3 strip carries D from the RF rows up to the
top edge through the empty channel above them, with the pin at its end. It adds
about 56 um2 of Metal3 to D.

Bench cost
----------

A clean-clone ``.ci/run`` of the fast wake with the LP mode took 35 min 21 s
and 250 CPU-minutes on 8 cores, and 89 % of the CPU was in seven transient
benches whose windows were set when the wake took 50 ns. The aim is at most
100 CPU-minutes for the whole of ``.ci/run``, under 15 minutes on 8 cores, so
that a CI machine of 2 cores still lands. No circuit changed for this work.

Windows
~~~~~~~

Each window now holds what its figure and its checks need at the slowest
corner, and the reason stands beside each stop time in the deck. The
settling it rests on, from the sign-off run and the one-shot bench
(extracted): the wake takes 8.8 to 14.4 ns, BOOST lasts up to 12.8 ns
(17 ns in LP, ss_cold), PRE ends at most 77.4 ns after EN in high gain and
81.9 ns in LP (ss_hot), and the clean-up through Riso is done by then (G
within 0.03 mV of its operating point at the end of each window at ss_hot).

===============  ==========  ==========  ==============================================
Deck             Before      After       What sets the stop time
===============  ==========  ==========  ==============================================
wakeup           930 ns      450 ns      two EN windows of 200 ns with 40 ns of power-down
                                         between: PRE's 77 ns and the 100 ns of the
                                         drift, gate and precharge checks
wakeup_lp        260 ns      210 ns      one EN window of 200 ns: PRE's 82 ns in LP and
                                         the same 100 ns
mode             186 ns      105 ns      three windows of 35 ns: settling within 2.5 ns,
                                         and the last 20 ns of each window for the drift
                                         check
mode_lp          270 ns      255 ns      25 ns at full power, then two LP windows of
                                         115 ns: PRE's 82 ns after the edge, the 1 ns
                                         guard and the 20 ns drift and precharge span
startup          220 ns      200 ns      tone after a 10 ns ramp: PRE fires during the
                 of tone     and 120 ns  ramp and ends up to 77 ns after it, then the
                                         100 ns of the checks; after a 10 us ramp PRE
                                         ended long before the tone, which needs the
                                         checks' 100 ns and 20 ns to spare
oneshot          400 ns      120 ns      PRE ends by 87 ns (EN at 10 ns); the deck fails
                                         when G at 120 ns is more than 2 mV from the
                                         operating point
model wake       110 ns      65 ns       EN at 10 ns, the 1 dB point at most 22.2 ns
                 (4 runs)    (2 runs)    after it (LP, ss_cold) and the 20 ns of settled
                                         gain that the fit reads after it; high gain
                                         only (below)
===============  ==========  ==========  ==============================================

Every check that makes a final figure honest stays, and now runs at the end
of every window rather than once at the end of the run: the settled gain
within 0.3 dB of the deck's own AC gain, G within 2 mV of its operating point
(read 1 ns before EN falls), PRE below a tenth of VDD over the last 100 ns,
and the drift over the window's end. The start-up bench gained the PRE check,
the one-shot deck takes G's final value from an operating point instead of
the end of a long run, and the LP mode deck checks PRE over each drift span.
A window cut below what its checks read fails the script: the wake script
refuses windows under 190 ns, the mode script windows under 30 ns (110 ns
after an LP edge) and the start-up script a tone under 110 ns, and each limit
has a test with a short or cut window, as has a window whose PRE is still
high in the checked span.

Steps and solver
~~~~~~~~~~~~~~~~

A shortened copy of the wakeup deck on the extracted core at tt, run with
one thread, compared the step controls (scratch runs; CPU time from
ngspice's own count):

===============================================  ==========  ==================================
Change against the deck (reltol 1e-3, 10 ps      CPU         Figures
maximum step, 125 GHz pacer, Sparse)
===============================================  ==========  ==================================
Pacer at 62.5 GHz, KLU                           -49 %       gain within 0.0001 dB, G within
                                                             0.001 mV
KLU alone                                        -27 %       the same; the matrix factoring
                                                             takes a third of the time
Pacer at 50 and 41.7 GHz, KLU                    less        ran at ff_cold
Pacer at 31.25 GHz, KLU                                      stopped at ff_cold 0.43 ns after
                                                             EN, time step too small
No pacer                                                     the one-shot deck stopped at
                                                             ss_bcs_hot as BOOST fell, and
                                                             the model's wake run with EN at
                                                             5 ns at ff_cold
reltol 2e-3                                      -25 %       G's peak 1.1 % lower
trtol 15                                         -4 %        the same
Maximum step 12.5 ps / 15 ps                                 gain -0.068 / -0.161 dB
===============================================  ==========  ==================================

The decks adopt the 62.5 GHz pacer, the margin over the frequency that
failed being twice, and KLU, which changed no figure at tt. At ss_cold it
does move the LP mode deck: the same deck without KLU (scratch run, extracted)
read the full-power gain 15.788 dB and the settling after the LP fall
18.79 ns, against 15.763 dB and 17.70 ns with KLU, and the deck before this
work read 15.785 dB and 18.76 ns. Both solvers work to the same tolerances;
at ss_cold the steps are set by the truncation error, so the two runs take
other steps and trap damps the tone a little differently, and the settling
there is a slow approach to the 1 dB line (Settling after an LP edge), where
0.025 dB is a nanosecond. The LP settling at ss_cold therefore carries about
a nanosecond of numerical noise; our 10 ns goal is missed by 7 to 9 ns either
way, and it stays on the pending list. KLU is not used in the
noise bench, where ngspice's .noise does not work with it. The pacer is one
include, benches/pacer.spice, whose window and frequency are parameters of
each instance. No step from one 10 ps step to the next rang on SB, VB or PD in
these runs; the failures without a pacer are Newton stalls at EN's and
BOOST's edges. trtol and the maximum step stay as they were.

reltol 2e-3 was then tried in every heavy deck at tt, and in the decks that
held there at ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim`` on scratch
copies, extracted), against the same decks at 1e-3:

==========  ==========  ====================================================
Deck        CPU at tt   Figures against 1e-3
==========  ==========  ====================================================
wakeup      -25 %       G's peak 9.673 against 9.781 mV at tt (-1.1 %); kept
                        at 1e-3
startup     -40 %       gain -0.032 dB (10 ns ramp) and -0.060 dB (10 us) at
                        tt, with 10 ps steps where 1e-3 took about 6 ps; kept
                        at 1e-3
mode        -10 %       the same at tt and ff_cold; at ss_cold the low-gain
                        gain -0.061 dB and the settling +0.06 ns; kept at 1e-3
mode_lp     -29 %       the same at tt and ff_cold; at ss_cold the full-power
                        gain -0.043 dB; kept at 1e-3
wakeup_lp   -20 %       gain, wake and G's peak within 0.001 dB, 0.001 ns and
                        0.4 % at tt, ss_cold and ff_cold; adopted
oneshot     -17 %       within 0.07 ns (the ready time at tt) and 0.001 mV at
                        tt, ss_cold and ff_cold; adopted
model wake  -31 %       time constants within 0.5 % at tt, ss_cold and
                        ff_cold, the rows unchanged; adopted
==========  ==========  ====================================================

The gain of the tone decks moves by a few hundredths of a dB where the steps
grow from about 6 to 10 ps, which is trap's damping at the longer step; the
decks that read a settled gain at slow corners therefore keep 1e-3.

Where the pacer ends, the steps grow from about 2 ps to 10 ps, and trap's
damping at 10 ps lowers the envelope by about 0.1 dB. A figure read near that
time moves with the pacer's end: the model's high-gain wake at ss_cold read
18.13 ns with the pacer to 16 ns after EN and 16.14 ns with the pacer to
20 ns (``signoff sim signoff/gracewake_lna.toml model --corner ss_cold``,
extracted), because the gain lies within 0.05 dB of the 1 dB line from 15 to
20 ns after EN there. The gain's slow approach after BOOST is the fourth
review's R4, and the release is the next work.

The model's wake in high gain only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench woke the transistors in all four settings, two 65 ns
transients a power setting. LG swaps the cascode's gate drivers and leaves G,
its bias network and M1 as they are, so the time constant of the low-gain
mode is the high-gain one's: run both ways, the low-gain constant read
0.5 % (ss_cold) and 2.7 % (ff_cold) above the high-gain one in full power and
1.7 % below it in LP (ss_cold). The deck now wakes high gain only, and takes
every mode's currents from operating points with EN high and low.

Failure: the supply current before EN was the mean of the transient's first
10 ns, which read below zero as the run started from its operating point,
and the fit clipped it to 0 in all four settings at tt and ss_cold. The
power-down operating point gives 8.2 nA at tt, as the pdown bench does.

Failure: with the new cards the model's low-gain two-tone run at ff_hot
crawled (about 2.5 ps of simulated time a quarter second, where the run
usually takes seconds), and the low-gain IIP3 at ss_cold read 3.43 dBm on the
new card against 3.68 dBm on the old one. The same two-tone deck on copies of
the ff_hot card ran in seconds with tau_lg 4.3 ns or 4.1550045 ns and crawled
with 4.1550003 ns, and with tau_hg changed instead; EN is held high in that
run, so the wake state sits at 1 and its time constant cannot matter to the
circuit. Gear, reltol 1e-3 or KLU each ended the crawl, and KLU alone gave
the same figures whatever the time constants: 3.70 dBm in low gain at
ss_cold and 3.04 dBm at ff_hot on both cards, the high-gain IIP3 within
0.0001 dB of the runs that had not crawled. The crawl and the spread are the
default solver's, at reltol 1e-4 on this small matrix. Fix: the two-tone deck
runs KLU. The old cards had simply missed the values that crawl.
The two-tone run at ss_cold that once passed 600 s in a clean-clone CI
(Clean-clone CI on the fast wake, above) may have met the same crawl; that
card was not kept, so this was not checked.

The long start-up ramp
~~~~~~~~~~~~~~~~~~~~~~

The 10 us ramp ran on steps up to 1 ns, 10,000 points before the tone. With
4 ns, ngspice stepped from 3.06 ns before the tone straight to the tone's
start, over the pacer's start 2 ns before it, and the first steps under the
tone were 19 to 104 ps at the five corners, which the script refused. Two
breakpoints 3 and 2.5 ns before the tone, from a source that loads nothing,
restart the steps short, and the largest step under the tone is then 9.9 to
11.7 ps at the five corners. The gain after the ramp read 16.030 dB at tt
(16.031 with 1 ns steps), 15.789 dB at ss_cold and 14.534 dB at ss_hot, and
the run took 91 s at tt instead of 113 s (``signoff sim
signoff/gracewake_lna.toml startup --at ramp_us=10``, extracted).

CPU time at tt
~~~~~~~~~~~~~~

``signoff sim signoff/gracewake_lna.toml wakeup wakeup_lp mode mode_lp
startup oneshot model --corner tt -j 8`` on the extracted core, CPU seconds
of each run (ngspice's own count, or the run's length for the model bench
and the one-shot deck, whose runs print no count) and transient points.
Runs share the 8 cores, and the same deck read 199 s and 217 s in two such
runs, so a figure here carries about 10 %.

=========  ================  ================  ================  ================
Bench      Before            Windows, pacer,   Model's wake,     reltol 2e-3
                             KLU               long ramp         where it holds
=========  ================  ================  ================  ================
wakeup     547 s, 136,456    199 s, 65,023     217 s, 65,023     205 s, 65,023
wakeup_lp  195 s, 52,908     110 s, 33,414     112 s, 33,414     89 s, 29,409
mode       80 s, 18,642      39 s, 10,544      36 s, 10,544      34 s, 10,544
mode_lp    272 s, 78,074     154 s, 50,116     165 s, 50,116     152 s, 50,116
startup    325 s, 87,936     225 s, 66,554     205 s, 59,465     189 s, 59,465
oneshot    86 s              36 s              35 s              26 s
model      566 s (wake 489)  263 s (wake 185)  210 s (wake 119)  171 s (wake 90)
User       2035 s            979 s             976 s             871 s
System     31 s              13 s              13 s              10 s
Wall       9 min 27 s        4 min 25 s        3 min 40 s        3 min 28 s
=========  ================  ================  ================  ================

The start-up row is both ramps. The heavy benches at tt now take 881 CPU
seconds, against 1100 that this work aimed at and 2066 before, with every
printed figure as in the run before within the differences listed above. At
ss_cold the same seven took 1179 CPU seconds and at ff_cold 1221 with the
windows, pacer and KLU alone (``--corner ss_cold`` and ``ff_cold``, same
command).

``make tt`` in a fresh clone with an empty HOME, now four benches at a time
with the start-up bench's two ramps side by side, took 4 min 27 s (689 CPU
seconds, the Python environment included), against 12 min 25 s before.

The power bench
~~~~~~~~~~~~~~~

The first clean-clone ``.ci/run`` with the decks above (below) spent 770 CPU
seconds in the power bench, two 600 ns gear transients at tt and at each of
its ten mismatch seeds, to average a supply current that with no tone is the
DC one. The deck now takes all four settings of LG and LP from operating
points with EN high. Against that run's transients the operating points read
0.0017 to 0.0019 mW more at tt and at every seed (10.013 against 10.011 mW,
and 10.882 against 10.880 mW at the highest seed, ``signoff sim
signoff/gracewake_lna.toml power --corner tt --samples 10``, extracted), and
the eleven runs took 30 CPU seconds. The wake-up bench still checks at every
corner that the gate settles to its operating point.

Clean-clone CI
~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME, timed with ``/usr/bin/time``:

==========================================  ============  ===========  ==========
Run                                         Real          CPU          Spec phase
==========================================  ============  ===========  ==========
Before this work                            35 min 21 s   250 min      1972 s
Windows, pacer, KLU, the model's wake,      15 min 12 s   104.8 min    768 s
long ramp, reltol where it holds
The same with the power bench on            14 min 53 s   100.9 min    733 s
operating points
The same decks again, after the docs         14 min 6 s    97.2 min     707 s
The same decks, one script helper shared     13 min 37 s   92.1 min     677 s
==========================================  ============  ===========  ==========

CPU seconds of each bench summed over its runs (ngspice's own count, or the
run's length where it prints none), in the first and the second of these:

==========  ======  ======
Bench       First   Second
==========  ======  ======
wakeup      1132    1268
startup     1109    1170
model       890     1075
mode_lp     853     932
power       770     31
wakeup_lp   530     500
mode        215     229
oneshot     174     183
sparam      157     164
pdown       78      83
noise       17      16
==========  ======  ======

The rest of the CPU time is the Python environment, the netlists, the tests,
the drawn core's DRC, LVS and extraction and signoff's own work. All four runs
ended SIGNOFF OPEN for gracewake_lna, with every locked row met at every
corner and the three goals of the pending list open (boost offset, LP S11 and
LP settling), and SIGNOFF PASS for lna_core; the datasheet's table generated
from each of the runs is the same file. Against the run before this work every
locked row reads the same to the table's printed digits; the goals of our
own moved where the notes above say (LP settling at ss_cold, the one-shot's
margin and offset at tt by 0.2 ns and 0.03 mV, the mode settling at tt by
0.005 ns).

The same decks took 10 to 20 % more CPU time per run in the second run
(wakeup 1268 against 1132 s), because the runs shared the cores differently,
so the whole of ``.ci/run`` moved by less than the power bench saved. The
second to fourth runs hold the same decks and read 100.9, 97.2 and 92.1
CPU-minutes, all under 15 minutes on 8 cores, with the same datasheet table.
On a 2-core machine 92 to 101 CPU-minutes are about 46 to 51 minutes of
simulation. After four recorded attempts (windows with the pacer and KLU; the
model's wake and the long ramp; reltol; the power bench) the budget of 100
CPU-minutes holds in two runs of three and is missed by 0.9 % in the other,
so it stays on the pending list with the three figures. What is left costs figures:
reltol 2e-3 in the wake-up, start-up and mode decks, which moves their
printed gains, or shorter windows, which the checks refuse.
