Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan and worked concrete cases through it by hand. A second
round read the plan and the specification again. This table keeps each finding
with the test or run that now covers it and its state. Figures name the run
that made them. "Sign-off run" is ``signoff run signoff/gracewake_lna.toml`` on
the extracted core at all five corners; a state that names the first schematic
was run on the first cut and not repeated.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - With Cgd1 neutralised the gate keeps only Cgs1, so Lg + Ls exceeds 8 nH and
       S11 cannot reach -8 dB at both band edges.
     - blocks s11, risks nf
     - M1 of 80 x 2 um, Cex of 0.176 pF from G to S, Lg 2.77 nH, Ls 0.234 nH.
     - sparam bench prints ``s11_5g0_db`` and ``s11_6g0_db`` at every corner; the
       noise bench prints the added noise factor of Lg, Lf, Riso and M1 at 5.0,
       5.5 and 6.0 GHz.
     - Met. Worst S11 is -9.78 dB (ff_hot, 5.0 GHz) and worst NF 2.58 dB
       (ss_hot) in the sign-off run. At tt, 6.0 GHz, Lg adds 0.20, the Lf
       branch 0.05, Riso 0.02 and M1 0.21 to the noise factor (``make tt``).
   * - R2
     - A leak from the drain through gds2, gds1 and Ls sets S12 near -40 dB even
       with Cgd1 cancelled.
     - risks s12
     - M2 at L = 0.2 um, Lf sized by an S12 sweep on the whole circuit.
     - ``make lf-sweep``: Lf at 0.8, 0.9, 1.0 and 1.1 of nominal at tt, with S12,
       band-edge S11 and gm, gds of M1 and M2.
     - Run on the first schematic, recorded in the design notes (S12 best at
       nominal Lf, gds2/gm2 0.054). On the extracted core Lf was re-tuned to
       17.0 nH by a search over the five corners, and S12 is -43.4 dB at worst
       in the sign-off run with the damping resistors.
   * - R3
     - At ss_cold a wake that falls back on Riso alone takes about 235 ns.
     - risks wake
     - Riso of 11 kOhm (rhigh).
     - wakeup at ss_cold with the bypass held off, outside CI
       (``scripts/variant_run.sh tests/cases/bypass_off.patch wakeup ss_cold``).
     - Run on the first schematic. With the bypass held off the wake took
       166 ns at ss_cold. Not repeated on the extracted core.
   * - R4
     - An rhigh delay spreads 2.7 to 1 over corners, so PRE cannot hold 30 to
       60 ns and the wake equals PRE's length.
     - wastes margin
     - Delay resistor in rppd, PRE of 32 to 48 ns over corners.
     - ``make oneshot`` (outside CI) prints ``pre_ns``, ``ready_ns`` and their
       difference at every corner; the wake_fast stretch row.
     - Superseded by the fast wake: the wake no longer follows PRE, which
       now covers BOOST plus three clean-up time constants (oneshot_margin,
       sign-off run, extracted). See V4 and P3.
   * - R5
     - A 10x slip in the one-shot capacitor or a stuck PRE gives a flat gain a few
       dB low that a drift-only check takes as final.
     - false pass of wake
     - The wake script fails unless G ends within 2 mV of its operating point,
       PRE is low over the last 100 ns, and the final gain is within 0.3 dB of the
       deck's own small-signal S21.
     - ``tests/test_wake.py`` feeds a flat envelope 2 dB under the small-signal
       gain, which must fail; a recorded run with the capacitor ten times too
       large.
     - Test passes. The 10x run is recorded in the design notes.
   * - R6
     - The delay capacitor discharges through its resistor, so after a short
       power-down PRE never fires and the gate charges through Riso alone.
     - risks wake
     - An NMOS on ENB empties the delay capacitor.
     - wakeup bench wakes again after a 40 ns power-down and prints the worse
       wake (``wake1_ns``, ``wake2_ns``); outside CI, the second wake after 10
       and 75 ns at ss_cold (``tests/cases/wakeup_pdown_10ns.patch`` and
       ``wakeup_pdown_75ns.patch`` through ``scripts/variant_run.sh``).
     - Met. In the sign-off run the two wakes differ by under 0.07 ns at every
       corner. The 10 and 75 ns power-downs were run on the first schematic
       (47.07 ns at ss_cold) and not repeated.
   * - R7
     - At ss_cold an NMOS bypass passes almost nothing near VB = 0.69 V.
     - risks wake at ss_cold
     - Transmission gate whose PMOS well sits on VB.
     - DC sweep of the switch resistance at ss_cold, outside CI
       (``signoff sim signoff/gracewake_lna.toml bypass --corner ss_cold``).
     - Run on the first schematic: under 1.39 kOhm for G from 0 to VB + 50 mV.
       The gate was narrowed since (2 and 4 um, design notes, Fast wake-up),
       and the deck, on the present pins, reads at most 1.60 kOhm at tt and
       3.95 kOhm at ss_cold, 1.57 and 5.77 kOhm in LP (schematic), above the
       first plan's 2 kOhm at ss_cold. The wake holds at every corner; the
       figure is on the pending list.
   * - R8
     - The 10 us start-up ramp at 10 ps steps needs about a million points.
     - risks the CI time
     - No maximum step during the ramp, the tone after it, fine steps only under
       the tone.
     - startup at tt for both ramps, ngspice's rusage in the bench log.
     - Run. On the extracted core the NQS RF devices first made the 10 us
       ramp time out at 30 minutes at the cold corners. The deck now paces its
       steps under the tone with a separate 17 GHz source and runs the ramp on
       steps up to 1 ns: about 2 minutes for the 10 us ramp at tt and ss_cold
       (design notes, "Start-up steps after the long ramp").
   * - R9
     - The 6 dB pad reads 6.13 dB when simulated at 27 C and referred to 290 K.
     - test definition
     - Pad simulated at 16.85 C.
     - ``tests/test_noise.py`` pad test.
     - Passes, 6.02 dB.
   * - R10
     - A mirror ratio of 80 with 2 um fingers needs MB below one finger.
     - budget
     - M1 of 80 fingers, MB one finger.
     - power bench and its mismatch row.
     - Met. With 10 um fingers in M1, MB is one 2.3 um RF finger and the core
       draws 8.44 mA at tt. Power is 10.26 mW at tt and at most 11.14 mW over
       ten seeds in the sign-off run.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - The start-up bench fed IREF a fixed 100 uA, so VB and G sat at their bias
       from t = 0 and the row passed without the bias rising from zero.
     - false pass of startup
     - The reference supply and its current ramp from 0 V with VDD. The start-up
       script fails when VB, G or VDD is above 50 mV at t = 0.
     - startup bench at every corner, both ramps; ``tests/test_startup.py`` feeds
       a run whose bias is up at t = 0, which must fail.
     - Fixed. The case held for the plan: the first deck started with VB and G
       at 0.69 V.
   * - V1
     - M1 and M2 on the plain MOS model, with no gate resistance or substrate
       network; on the RF model the first sizes missed S11 and S21.
     - blocks s11, risks s21, nf, s12
     - M1 and the three cascode groups on the kit's RF MOS, in the PCells the
       layout draws (four of four 10 um fingers each), match re-tuned on the
       extracted core.
     - every row at every corner on the extracted core; the extracted netlist
       counted for rfmode=1 devices.
     - Met. The sign-off run holds every row (S21 13.21 dB, S11 -9.53 dB, NF
       2.63 dB, S12 -43.4 dB at worst). The extracted netlist has 45 rfmode=1
       devices, 16 on G.
   * - V2
     - The output L-section sat at 5.75 GHz with a high Q (S22 -3.2 dB at
       5.0 GHz).
     - not a row; fails the purpose
     - Rd across Ld, section re-centred (see W5).
     - sparam prints S22 at 5.0, 5.5 and 6.0 GHz in both modes.
     - Run. S22 is -12.0 to -31.7 dB at 5.5 GHz and -6.9 dB at the worst band
       edge (ss_cold), 1.1 dB short of the -8 dB aimed at (sign-off run,
       sparam, extracted).
   * - V3
     - A second netlisting in an empty HOME lost the project's symbols.
     - breaks a second build
     - xschem runs with a HOME of its own under build/, and the project rc
       sets PWD when it is missing.
     - ``.ci/run`` netlists twice in one empty HOME and fails on a missing
       symbol.
     - Fixed. The reported case did not repeat here, but a bare environment
       lost the symbols on the first run; both pass now (design notes).
   * - V4
     - PRE ended before the gate was ready at ss_cold, and the stretch wake
       had 1.8 ns to spare before extraction.
     - risks the stretch row
     - a stronger precharge if the extracted wake passes 50 ns.
     - ``make oneshot`` and the wakeup bench at every corner, extracted.
     - Met with the fast wake (boost, pin switch and narrow bypass gate): the
       wake_fast stretch row reads 16.4 ns (ss_cold) at worst (sign-off run,
       extracted), and has left the pending list.
   * - W1
     - The finger-by-finger view that sign-off simulates reads worse than the
       PCell schematic.
     - blocks s11 and s21
     - core drawn early and tuned on the extracted view; schematic kept as a
       second view.
     - every row on the extracted core; the same rows with ``--schematic``.
     - Met on the extracted core. On the schematic view S11 reads up to 3.2 dB
       worse at tt and -7.12 dB at ff_hot, recorded in the design notes.
   * - W2
     - A D-to-G coupling of 1 fF moves S12 by about 10 dB.
     - blocks s12 unless shielded
     - D at the top edge, G at the bottom, X and VSS between.
     - extracted D-to-G coupling; S12 at every corner.
     - Met. The extracted coupling is 0.001 fF and S12 is -43.4 dB at worst.
   * - W3
     - A route inductance in series with a cascode gate's RF ground gives
       negative conductance into D, unseen by a capacitance-only extraction.
     - risks the K row on silicon
     - each gate capacitor against its own group, with a 20 Ohm damping
       resistor in series; S strap counted.
     - ``make route-inductance``, outside CI.
     - Met with a damping resistor. Without it K fell below 1 near 35 pH,
       against drawn routes estimated at 5 to 15 pH. A 20 Ohm rppd now sits in
       series with each gate capacitor, and K stays at 1.54 or more with
       0.1 nH at tt, ss_cold and ff_cold (``make route-inductance``,
       extracted).
   * - W4
     - The NF split had no line for the RF model's gate and substrate
       resistance, the third cascode group or the output resistor.
     - wastes margin
     - split rebuilt from the RF model's run.
     - the noise bench prints the shares of Lg, Lf, Rd, Riso, M1, M2A, M2B and
       M2C, picking the core's devices by their nets.
     - Run. At tt, 6.0 GHz: Lg 0.20, M1 0.21, Lf 0.05, M2B 0.03, Riso 0.02,
       Rd 0.014, M2A 0.012 (sign-off run, extracted, with the damping
       resistors).
   * - W5
     - No pair of Ld and Cout holds -10 dB at the centre and better than
       -6 dB at the edges.
     - wastes effort
     - rppd across Ld.
     - as V2.
     - Met with Rd of 750 Ohm; see V2.
   * - W6
     - A +-15 % budget on the core current over ten seeds is exceeded with
       probability 0.47.
     - budget
     - budget +-24 %.
     - power_mismatch row.
     - Met. Power spreads -7 % to +14 % around 10.26 mW over ten seeds
       (sign-off run, extracted).

Third round
-----------

The third round read the design as signed off, with its netlists, benches,
measurement code and model, and measured what sets the wake time on copies of
the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - T1
     - The model was fitted and compared at 5.5 GHz, so model_s21 read under
       1e-7 dB whatever the circuit, and its IIP3 read 3.1 dB above the
       transistors.
     - the model row checked nothing
     - linear part fitted on 5.0 to 5.25 and 5.75 to 6.0 GHz only.
     - model_s21 at every corner; a test with a y21 bump at 5.5 GHz that the
       band points cannot see expects the 0.98 dB error computed by hand; the
       transistor two-tone run at ff_hot (``make model-check
       MODEL_CORNER=ff_hot``).
     - Met. model_s21 reads 0.005 to 0.018 dB over the corners (sign-off
       run, model against the extracted core). The model's IIP3 reads
       3.41 dB above the transistors at ff_hot in high gain (-30 dBm per
       tone, ``make model-check MODEL_CORNER=ff_hot``).
   * - T2
     - In power-down Mpdvb tied the IREF pin to VSS and the IP sank the
       reference's 100 uA.
     - product fault
     - Msw, a PMOS in series with the pin, opens in power-down; Mpdvb pulls VB
       low behind it.
     - pdown prints the pin current at every corner; the pdown_iref row of our
       own and its goal hold it at 0.1 uA.
     - Met. The pin draws 67 nA at ff_hot and 0.3 pA to 0.9 nA at the
       other corners (sign-off run, extracted).
   * - T3
     - Mismatch was simulated at tt only, while the least S21 sits at ss_hot.
     - risks s21 at a corner
     - none in the circuit.
     - ``make mismatch-ss-hot``, ten seeds at ss_hot, outside CI.
     - Run on the drawn fast wake: least S21 12.89 to 13.11 dB (sigma
       0.062 dB), NF 2.61 to 2.64 dB, power 7.86 to 8.42 mW, extracted.
   * - T4
     - The start-up script checked only that the gain stopped drifting.
     - false pass of startup
     - the start-up script holds G within 2 mV of its operating point and the
       final gain within 0.3 dB of the deck's own AC gain.
     - tests/test_startup.py feeds a settled envelope 1 dB under the AC gain
       and expects a failure; the startup row at every corner.
     - Met. At tt both ramps leave G within 0.06 mV of its operating
       point and the gain at 15.96 and 15.97 dB against an AC gain of
       16.03 dB (``signoff sim`` startup at tt, extracted).
   * - T5
     - The mode and oneshot benches carried no row, so CI did not run them.
     - unchecked figures
     - stretch rows of our own with goals: mode_settle (at most 5 ns),
       oneshot_margin (PRE ends after G is ready and after BOOST plus three
       clean-up time constants) and boost_offset (15 mV).
     - the mode and oneshot benches at every corner in the sign-off run.
     - mode_settle and oneshot_margin met: the mode change settles in
       1.1 to 2.5 ns and PRE ends 24.0 to 29.5 ns after the later of the
       two events (sign-off run, extracted). The clean-clone CI took 17 min,
       and 28 min once the LP benches and the model's LP runs were added.
       boost_offset is missed at ff_cold and ff_hot and stands on the
       pending list.
   * - T6
     - ``make tt`` in a fresh clone ran no bench and exited 0.
     - the main command failed silently
     - ``make tt`` builds the netlist, the GDS and the model, runs its benches
       side by side, one thread each, and fails when one fails.
     - ``make tt`` in a fresh clone with an empty HOME.
     - Met. On the drawn fast wake it took 6 min 19 s with two jobs, while
       other runs shared the machine, and every bench passed. With the benches
       cut to their figures' needs it took 4 min 27 s with four jobs (design
       notes, Bench cost).

Review of plan v3
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - P1
     - An ideal 100 uA reference with 200 kOhm across it drives a released pin
       towards 20 V, and its 0.5 pF dumps about 4 pC into VB at wake.
     - T2's fix could not be verified
     - every deck's reference is a kit PMOS mirror from its own supply (it
       stops at VDD), with an ammeter and the pin's 0.5 pF; Msw's well is on
       VDD; pdown fails on a negative supply or pin current.
     - pdown at every corner; the wakeup bench prints G's peak after EN in
       both wakes.
     - Met. The pin current in power-down is as in T2. G's peak over
       its final value after EN is at most 36 mV (ff_hot) in both wakes
       (sign-off run, extracted).
   * - P2
     - A diode leg on G loads the RF node while the boost runs, and a BOOST
       read from the one-shot's delay node spreads 26 to 38 ns at ss_cold.
     - 25 ns target lost at ss_cold
     - BOOST from its own rppd and cmim delay, reset by ENB, through an
       inverter and a NAND.
     - the oneshot bench prints BOOST's length at every corner.
     - Met. BOOST lasts 7.8 to 12.8 ns over the corners (``signoff sim``
       oneshot, extracted). The crossings were not run on the fast wake.
   * - P3
     - At 1.08 V the boost's devices run at other VDS than MB and the leg, so
       G ends BOOST 15 to 45 mV low at ss_cold.
     - 25 ns target lost at ss_cold
     - Mc holds the copy's diode at the VSD of its output; the source opens
       first and the leg two inverter delays later; PRE waits for BOOST and
       covers BOOST plus three clean-up time constants. The boost's current is
       switched off at its source rather than steered into a dummy, because
       the source switch leaves nothing on G when it opens.
     - the oneshot bench prints the offset at BOOST's end, the clean-up time
       constant and the margin at every corner.
     - Met at ss_cold: -2.8 mV nominal and at most 9.8 mV off over ten
       mismatch seeds (``signoff sim`` oneshot at ss_cold, 10 samples,
       extracted). Missed at ff_cold and ff_hot (+23 and +36 mV), with five
       recorded attempts in the design notes and a row on the pending list.
   * - P4
     - The leg and the boost output hang capacitance on G, and a smaller Cblk
       costs S11.
     - risks the s11 row
     - the leg and the copy are switched off G when idle and kept small, with
       G on their inner strips; Lg re-tuned from 2.77 to 2.45 nH. Cblk is
       unchanged, since the wake needs no smaller Cblk.
     - sparam at every corner in both modes.
     - The locked rows hold with the kit's ESD pair at RFIN, Lg 2.60 nH and
       Ls 0.200 nH: least S21 12.96 dB (ss_hot), S11 -8.62 dB at worst
       (ff_hot), NF 2.69 dB (ss_hot), sign-off run, extracted. Our own -9 dB
       for S11 is missed at ff_hot and stands on the pending list; a larger
       Cblk would meet it but moves the boost's offset and the wake. LP S11
       is held by a goal of its own and misses it at ff_hot (-7.71 dB); seven
       re-tunes of Ls and Lg are recorded (design notes, LP S11 against the
       input match), and the goal stands on the pending list.
   * - P5
     - LP moves VB, and G follows through Riso alone.
     - LP's purpose breaks
     - an LP edge fires PRE and BOOST: an edge detector on EN and LP resets
       both delay capacitors.
     - the mode bench with LP toggled while enabled.
     - Built and drawn; missed. The gain settles 13.1 and 13.3 ns after the
       two LP edges at tt, against our 10 ns, because BOOST runs its whole
       length. PRE alone settles in 5.3 and 10.3 ns and a wider bypass gate
       is slower (design notes, Settling after an LP edge). The goal stands
       on the pending list.

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Two design decks no longer fit the cells they call: the ESD drive deck
       calls gracewake_lna without LP and the bypass deck calls lna_bias with 8
       of its 10 pins, so both stop at parse, and the README's ESD figures come
       from a top level without the LP pin. The bypass run never covered LP.
     - figures that cannot be re-run
     - both decks call the cells with their present pins (LP low in the ESD
       drive deck); the bypass deck feeds IREF from the bench mirror, holds VB
       at a second bias block's level and sweeps G again with LPE high.
     - tests/test_decks.py, in CI: every subcircuit call in benches/ and
       tests/cases/ against the pins of the cell it calls (the netlist of
       ``make netlist``, the hand-written top, benches/reference.spice and the
       kit's cells); ``make esd-drive`` and the bypass run at tt and ss_cold.
     - Met. ``make esd-drive`` (extracted, tt): 1 uA rectified at 9.15 dBm,
       low-gain P1dB -7.07 dBm, as quoted before. Bypass run (schematic):
       see first round, R7.
   * - R2
     - A clean-clone ``.ci/run`` took 35 min 21 s and 250 CPU-minutes on
       8 cores, 89 % of it in seven transient benches whose windows were set
       for a 50 ns wake; ``make tt`` took 12 min.
     - blocks landing on a smaller machine
     - each window sized on the measured settling with its checks kept and
       run at the end of every window; a 62.5 GHz pacer in one include and
       KLU; the model's wake in high gain only; the long ramp on 4 ns steps;
       reltol 2e-3 in the decks whose figures it leaves within their noise;
       our longest rows first.
     - tests of a window cut below its checks; the heavy benches at tt before
       and after (design notes, Bench cost); ``.ci/run`` on a clean clone
       with ``/usr/bin/time``.
     - Open, at the budget's edge. The heavy benches at tt take 881 CPU
       seconds against 2066 before and ``make tt`` 4 min 27 s. Three clean-clone
       runs of ``.ci/run`` on the same decks took 14 min 53 s with 100.9
       CPU-minutes, 14 min 6 s with 97.2 and 13 min 37 s with 92.1, with every
       locked row as in the run before; after four recorded attempts the figure stands on the
       pending list (design notes, Bench cost).
   * - R3
     - The input's real part is 30 to 35 Ohm in high gain and 27 to 31 Ohm in
       LP, so S11 and the least S21 trade along one line and both margins are
       thin.
     - thin margins on two locked rows; an open goal
     - move the frontier: the gate node's wT per milliwatt, the core current,
       the neutralisation branch, then Ls and Lg.
     - sparam and noise at every corner in all four settings; a recorded
       sweep at ss_hot and ff_hot.
     - Open: the next work.
   * - R4
     - At ss_cold the gain lies 0.97 to 0.98 dB under its final value 1.6 to
       1.7 ns after BOOST ends, so the wake moves by nanoseconds with small
       changes; at ff_hot G overshoots by about 40 mV during BOOST.
     - fragile wake figure; open goal
     - the release budgeted: the gain after BOOST within 0.5 dB of final at
       every corner, the offset within our 15 mV.
     - wakeup and oneshot at every corner, ten seeds at ss_cold and ff_hot.
     - Open: the next work. The model bench shows the same fragility: its
       high-gain wake at ss_cold read 18.13 or 16.14 ns with the step pacer
       ending 16 or 20 ns after EN (design notes, Bench cost).
   * - R5
     - The README's results table was copied by hand and once carried an
       earlier run's figures.
     - stale figures in the first document a user reads
     - ``make readme`` writes the README's results and listen-mode tables from
       the sign-off run's values.csv with scripts/readme_table.py, which shares
       its row reading, limit text and worst-corner pick with the datasheet
       table's generator; ``make datasheet`` runs it.
     - tests/test_readme_table.py, in CI, on the recorded values file
       tests/cases/readme_values.csv.
     - Met. The README's tables are the generator's output for the last
       clean-clone run (design notes, Bench cost).
