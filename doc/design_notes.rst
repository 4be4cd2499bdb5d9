Design notes
============

These notes keep the failures met while building gracewake_lna, each with its
cause and the fix. Figures are from the schematic (the xschem netlist of
lna_core with its estimated wire loads, the hand-written top and the Q = 10
coils) unless a note says otherwise.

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
