# gracewake_lna

gracewake_lna is a 5.5 GHz low-noise amplifier IP for the receive path of a
duty-cycled IEEE 802.11a radio on IHP SG13G2. It gives at least 12 dB of gain
from 5 to 6 GHz and returns from power-down in under 15 ns at every corner, so
the receiver can sleep between beacons. It runs from 1.08 to 1.32 V over -40 to
85 C on sg13_lv devices, with no trim. A low-gain mode, selected by the LG pin,
lowers the gain by about 12 dB for strong signals, and a listen mode, selected
by the LP pin, halves the core current while the receiver waits for a beacon.
The kit's ESD diode pair sits at RFIN in the top level, and the input match
includes it.

The core is an inductively degenerated cascode on the kit's RF MOS. A series
Lf-Cf branch from the input gate to the cascode node cancels the gate-drain
capacitance of the input device, which sets the reverse isolation and keeps the
stage stable. A mirror biases the gate through an 11 kOhm rhigh resistor. When enable
rises, a short self-timed boost (8 to 13 ns) drives the gate to its bias with a
copy of several times the reference current against a diode leg equal to the
copy's source, and then a narrow bypass gate around the resistor cleans up what
the boost left, for 51 to 77 ns. In power-down a switch releases the IREF pin,
so the IP draws nothing from the reference.
The cascode is split in three groups: in low gain three quarters of M1's signal
current is steered to VDD instead of the load, while M1, its bias and the input
match stay as they are.

```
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
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC-blocked by Cblk |
| RFOUT | out | 50 ohm RF output, DC-blocked by Cout |
| EN | in | enable, CMOS level, active high; low is power-down |
| LG | in | gain select, CMOS level; high selects the low-gain mode, ignored in power-down |
| LP | in | low-power listen mode, CMOS level; high halves the core current, ignored in power-down |
| IREF | in | 100 uA reference current sunk by the IP, released in power-down (the pin then draws under 0.1 uA) |
| VDD, VSS | supply | 1.08 to 1.32 V |

LG may change while the IP is enabled. The gain settles within 1 dB of the new
mode in 1.7 ns or less at tt (mode bench, extracted), and the input match and
stability hold in both modes.

![lna_core as drawn](doc/lna_core_layout.png)

The drawn core (155 x 142 um, rendered from the GDS by `make layout-png`). The
mode, one-shot, boost and bias column is on the left, with the boost's leg and
short delay and then the LP logic and its delay at its top, the RF rows with the cascode gate
capacitors and their 20 ohm damping resistors on the right. G leaves at the
bottom edge and D at the top.

## Results

Every transistor row is judged on the extracted core: Magic's capacitance extraction of
lna_core, with the hand-written top, the four Q = 10 coils, the output resistor
and the DC blocks around it. The worst-corner figures and those at tt come from
the sign-off run of `.ci/run` on a clean clone with an empty HOME (25 December
2026, 26 to 33 min in all), unless a row names another run. That run is
`signoff run signoff/gracewake_lna.toml`, which `make signoff` runs, and its table is
build/signoff/gracewake_lna/spec/table.md. S22, the low-gain figures and the
one-shot figures are printed by the same run's sparam, noise and oneshot
benches. The model rows come from the model bench of
the same run: the Verilog-A model fitted at each corner to the extracted core
and simulated in the same decks. doc/datasheet.rst gives the same figures with
the curves.

| Figure | Worst corner | At tt | Limit | Run, view |
|---|---|---|---|---|
| Transducer gain, settled -40 dBm tone at 5.5 GHz | 14.48 dB (ss_hot) | 15.99 dB | at least 12 dB | sign-off, wakeup, extracted |
| Least S21, 5.0 to 6.0 GHz | 12.96 dB (ss_hot) | 14.66 dB | at least 12 dB | sign-off, sparam, extracted |
| Least S21 over ten mismatch seeds | 14.35 dB | | at least 12 dB | sign-off, sparam, extracted |
| Largest NF, 5.0 to 6.0 GHz | 2.69 dB (ss_hot) | 2.05 dB | at most 4.0 dB | sign-off, noise, extracted |
| Largest S11, 5.0 to 6.0 GHz, worse mode | -8.62 dB (ff_hot) | -9.59 dB | at most -8 dB | sign-off, sparam, extracted |
| S12 at 5.5 GHz | -44.01 dB (ff_hot) | -44.19 dB | at most -40 dB | sign-off, sparam, extracted |
| Least Rollett K, 0.1 to 30 GHz, worse mode | 2.51 (ff_hot) | 2.87 | above 1 | sign-off, sparam, extracted |
| Largest \|delta\|, 0.1 to 30 GHz, worse mode | 0.997 (ss_cold) | 0.997 | below 1 | sign-off, sparam, extracted |
| Wake-up, enable to gain within 1 dB (worse of two wakes) | 14.4 ns (ss_cold) | 10.6 ns | at most 200 ns (stretch 50 ns, met) | sign-off, wakeup, extracted |
| G's peak over its final value after enable | 36.4 mV (ff_hot) | 9.7 mV | | sign-off, wakeup, extracted |
| Power-down supply current, worse mode | 0.52 uA (ff_hot) | 0.008 uA | at most 2 uA | sign-off, pdown, extracted |
| Power-down current into IREF, worse mode | 0.067 uA (ff_hot) | 0.0007 uA | our own goal, at most 0.1 uA | sign-off, pdown, extracted |
| Active power, mirror branch included, worse mode | | 10.01 mW | at most 13 mW | sign-off, power, extracted |
| Active power over ten mismatch seeds | 10.88 mW | | at most 13 mW | sign-off, power, extracted |
| Active power at every corner, worse gain mode | 11.89 mW (ff_hot) | 10.01 mW | the limit binds at tt only | power deck on operating points at EN high (design notes, LP in the benches), extracted |
| Gain after a supply ramp of 10 ns / 10 us | 14.53 / 14.54 dB (ss_hot) | 16.03 / 16.03 dB | at least 12 dB | sign-off, startup, extracted |
| S22 at 5.5 GHz, high gain | -12.0 dB (ss_cold) | -17.3 dB | | sign-off, sparam, extracted |
| S22 at the band edges, high gain | -6.9 dB (ss_cold) | -8.5 dB | | sign-off, sparam, extracted |
| Low-gain step at 5.5 GHz | 12.09 to 12.33 dB | 12.22 dB | our own goal, 10 to 14 dB | sign-off, sparam, extracted |
| Largest S11 in low gain | -8.62 dB (ff_hot) | -9.59 dB | our own goal, at most -8 dB | sign-off, sparam, extracted |
| Least K in low gain | 31.6 (ff_cold) | 33.7 | our own goal, above 1 | sign-off, sparam, extracted |
| Largest S22 in low gain, 5.0 to 6.0 GHz | -7.5 dB (ff_hot) | -10.3 dB | | sign-off, sparam, extracted |
| NF in low gain, largest over the band | 7.43 dB (ss_hot) | 6.27 dB | | sign-off, noise, extracted |
| Model S21 error at 5.5 GHz, worst of the four settings, fitted off 5.5 GHz | 0.030 dB (ss_hot) | 0.018 dB | at most 1 dB | sign-off, model, model |
| IIP3 at 5.5 GHz, high gain | -5.62 dBm (ff_hot) | -2.70 dBm | at least -10 dBm (stretch) | sign-off, model, model |
| IIP3 at 5.5 GHz, high gain, two-tone on transistors | -8.53 dBm (ff_hot) | | | `make model-check MODEL_CORNER=ff_hot`, extracted |
| Gain in high and low gain, mode change | | 15.99 and 3.80 dB | | sign-off, mode, extracted |
| Mode change settling to within 1 dB | 2.5 ns (ss_hot) | 1.7 ns | our own goal, at most 5 ns | sign-off, mode, extracted |
| BOOST, PRE and gate within 5 mV, after EN | 12.8 ns (ss_cold), 77.4 ns (ss_hot) and 34.6 ns (ss_cold) | 9.7, 63.0 and 17.5 ns | | sign-off, oneshot, extracted |
| G's distance from its operating point when BOOST ends | 36.3 mV (ff_hot) | 9.8 mV | our own goal, at most 15 mV (missed) | sign-off, oneshot, extracted |
| PRE's margin over the ready time and over BOOST plus three clean-up time constants | 24.9 ns (tt) | 24.9 ns | our own goal, at least 0 | sign-off, oneshot, extracted |

The core draws 8.23 mA at tt, and the mirror branch 0.10 mA (sign-off run,
power bench, extracted). The model's IIP3 reads 2.9 dB above the transistors'
two-tone run at ff_hot in high gain (the model fitted in the same run), so read
it as about 3 dB optimistic. The
schematic with the kit's RF PCells reads the same rows differently; the design
notes keep that second view.

### Low-power listen mode

LP high puts a second diode beside MB, so M1 runs at about half its current.
The four settings, from the same sign-off run (sparam, noise and power
benches, extracted; power is measured at tt only, LP power in high gain):

| Setting | S21 at 5.5 GHz, tt / worst | Largest NF, tt / worst | Largest S11, tt / worst | Power at tt |
|---|---|---|---|---|
| High gain | 16.10 / 14.63 dB (ss_hot) | 2.05 / 2.69 dB (ss_hot) | -9.59 / -8.62 dB (ff_hot) | 10.01 mW |
| Low gain | 3.88 / 2.55 dB (ss_hot) | 6.27 / 7.43 dB (ss_hot) | -9.59 / -8.62 dB (ff_hot) | 10.01 mW |
| LP, high gain | 14.06 / 12.79 dB (ss_hot) | 2.38 / 3.04 dB (ss_hot) | -8.46 / -7.71 dB (ff_hot) | 5.81 mW |
| LP, low gain | 1.86 / 0.67 dB (ss_hot) | 6.82 / 7.97 dB (ss_hot) | -8.27 / -7.48 dB (ff_hot) | |

Our LP goals in high gain hold at every corner for the least S21 (11.06 dB at
ss_hot against 10 dB), the NF (3.04 dB against 3.5 dB), K (3.04 at least) and
\|delta\|, and for the power at tt (5.81 mW against 6 mW). Two are missed and
stand on the pending list: S11 reaches -7.71 dB at ff_hot against -8 dB, and
the gain settles 10.9 to 18.8 ns after an LP edge against 10 ns, because each
LP edge runs BOOST for its whole length. A wake with LP high takes 10.7 to
18.0 ns (wakeup_lp bench).

### ESD pair at the input

The kit's diodevdd_2kv and diodevss_2kv sit at RFIN in the top level, and Lg
(2.60 nH) and Ls (0.200 nH) are tuned with their 55 fF in place. The
integrator places the kit's cells at the RFIN pad; the 2 kV rating is the
kit's and is not simulated here. With a 5.5 GHz tone in low gain at tt the
diodes' rectified current reaches 1 uA only at 9.1 dBm available, well above
the low-gain input 1 dB compression point of -7.1 dBm (`make esd-drive`,
extracted). The longer Lg that the pair's capacitance needs costs 0.06 dB of
NF at ss_hot against the sign-off run before the pair and the LP hardware
(2.69 against 2.63 dB, both sign-off runs' noise bench, extracted); that loss, and the others, stand on the pending list.

## Using it

Simulate the LNA at the typical corner and print its figures:

    make tt

Run the tests of the measurement code and the whole sign-off (this is what CI
runs, through `.ci/run`):

    make ci

`make datasheet` draws the datasheet's curves and table from the last sign-off
run, `make s2p` writes Touchstone files of every corner in the four settings of LG and LP to
build/s2p, and `make model` compiles the Verilog-A model with OpenVAF.

Design runs outside sign-off are `make lf-sweep` (the neutralisation coil at
tt, on the schematic), `make crossings` (slow devices against fast passives and
the reverse, on the extracted core, both gain modes) and `make route-inductance`
(K with estimated route inductances at the cascode gates), `make mismatch-ss-hot`
(ten mismatch seeds at ss_hot) and `make oneshot`
(BOOST, PRE, the offset on G and the margin at every corner) and `make
model-check` (the model against a two-tone run on the transistors and over the
band at tt). Their results are
kept in doc/design_notes.rst. `make gds` draws the core, `make extract` writes
its extracted netlist and `make kit-rules` measures LU.b and the wide-metal
spacing rules on it with our own script.

Each view of the IP comes from its own target. Outputs under build/ are made
again by the target and never committed.

| View | Target | Output |
|---|---|---|
| Schematic | none, edited in xschem | xschem/lna_core.sch, with the lna_cascode, lna_bias, lna_mode and lna_oneshot leaves (.sch and .sym) |
| Netlist | `make netlist` | build/netlist/lna_core.spice |
| GDS | `make gds` | build/gds/lna_core.gds |
| Extracted netlist | `make extract` | build/extracted/lna_core.spice |
| LEF | `make lef` | build/lef/lna_core.lef (CLASS BLOCK, pins on their own metal, the rest obstruction) |
| Verilog-A model | `make model` | build/model/gracewake_lna.osdi, compiled from model/gracewake_lna.va |
| Touchstone files | `make s2p` | build/s2p/gracewake_lna_CORNER_hg.s2p, _lg.s2p, _lp_hg.s2p and _lp_lg.s2p (high and low gain, in full power and in LP) for each of the five corners |
| Datasheet | `make datasheet` | doc/datasheet_sparam_wide.png, datasheet_sparam_band.png, datasheet_nf.png, datasheet_wakeup.png, datasheet_mode.png and datasheet_table.rst, which doc/datasheet.rst shows |

`make ci` builds the netlists from the schematics, makes a Python environment
in `.venv` (numpy, scipy, scikit-rf, klayout, matplotlib and pillow from PyPI),
compiles the model, runs the pytest
suite, draws the core and measures our two kit rules on it, prints the open items in `signoff/pending` and then runs
`signoff run` on signoff/gracewake_lna.toml (every locked row, on the extracted
core) and on signoff/lna_core.toml (DRC, LVS and the drawn core's own row).

## Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's limits at every corner and mismatch sample. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on the pending list in `signoff/pending`. The tools used
besides it are ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout with its
Python module and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | lna_cascode, lna_bias, lna_mode and lna_oneshot leaves and the lna_core schematic |
| layout/ | the Magic script that draws lna_core, its GDS fix-up and the picture generator |
| netlist/ | the coil model and the hand-written top level |
| model/ | the Verilog-A model |
| benches/ | one ngspice deck for each bench, and the model bench's own decks in benches/model |
| python/gracewake/ | measurement code (S-parameters, K, noise figure, wake-up and start-up) and the model bench with its fit |
| tests/ | pytest suite, its decks in tests/cases and the deliberate test bugs in tests/faults |
| scripts/ | our kit-rule script, the datasheet and Touchstone generators, and design runs outside sign-off: the Lf sweep, the crossings, the route inductances, the model check and the runner for patched copies |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves, design notes, the design review table and the layout picture |
