Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan and worked concrete cases through it by hand. A second
round read the plan and the specification again. This table keeps each finding
with the test or run that now covers it and its state on the schematic. Figures
name the run that made them. "Sign-off run" is ``signoff run
signoff/gracewake_lna.toml`` on the lna_core schematic at all five corners.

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
     - Met. Worst S11 is -9.25 dB (ff_hot, 5.0 GHz) in the sign-off run. At
       ss_hot, 6.0 GHz, Lg adds 0.24, the Lf branch 0.09, Riso 0.02 and M1 0.37
       to the noise factor, for NF 2.61 dB.
   * - R2
     - A leak from the drain through gds2, gds1 and Ls sets S12 near -40 dB even
       with Cgd1 cancelled.
     - risks s12
     - M2 at L = 0.2 um, Lf sized by an S12 sweep on the whole circuit.
     - ``make lf-sweep``: Lf at 0.8, 0.9, 1.0 and 1.1 of nominal at tt, with S12,
       band-edge S11 and gm, gds of M1 and M2.
     - Run, recorded in the design notes. S12 is -53.2 dB at nominal, the best of
       the four, and gds2/gm2 is 0.054.
   * - R3
     - At ss_cold a wake that falls back on Riso alone takes about 235 ns.
     - risks wake
     - Riso of 11 kOhm (rhigh).
     - wakeup at ss_cold with the bypass held off, outside CI
       (``scripts/variant_run.sh tests/cases/bypass_off.patch wakeup ss_cold``).
     - Run. With the bypass held off the wake takes 166 ns at ss_cold, inside
       200 ns, and the gain settles at 17.2 dB.
   * - R4
     - An rhigh delay spreads 2.7 to 1 over corners, so PRE cannot hold 30 to
       60 ns and the wake equals PRE's length.
     - wastes margin
     - Delay resistor in rppd, PRE of 32 to 48 ns over corners.
     - ``make oneshot`` (in CI) prints ``pre_ns``, ``ready_ns`` and their
       difference at every corner; the wake_fast stretch row.
     - Run. PRE lasts 32.5 to 48.4 ns and the margin over the gate's ready time
       is -0.3 ns at ss_cold and up to 3.0 ns elsewhere. The stretch row holds
       (48.2 ns worst).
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
     - Met. The two wakes differ by under 0.03 ns at every corner. At ss_cold
       the second wake takes 47.07 ns after 10, 40 and 75 ns of power-down.
   * - R7
     - At ss_cold an NMOS bypass passes almost nothing near VB = 0.69 V.
     - risks wake at ss_cold
     - Transmission gate whose PMOS well sits on VB.
     - DC sweep of the switch resistance at ss_cold, outside CI
       (``signoff sim signoff/gracewake_lna.toml bypass --corner ss_cold``).
     - Run. With VB held at its operating point (0.773 V) the gate stays under
       1.39 kOhm for G from 0 to VB + 50 mV.
   * - R8
     - The 10 us start-up ramp at 10 ps steps needs about a million points.
     - risks the CI time
     - No maximum step during the ramp, the tone after it, fine steps only under
       the tone.
     - startup at tt for both ramps, ngspice's rusage in the bench log.
     - Run. 27.6 s (10 ns ramp) and 27.3 s (10 us ramp) of analysis time at tt,
       from ``signoff sim signoff/gracewake_lna.toml startup --corner tt``.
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
     - Met. The ratio is exactly 80 in geometry. The core draws 7.2 mA at tt (see
       the design notes), and power is 8.74 mW at tt and at most 9.22 mW over ten
       seeds.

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
