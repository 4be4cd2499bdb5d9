# gracewake_lna

gracewake_lna is a 5.5 GHz low-noise amplifier IP for the receive path of a
duty-cycled IEEE 802.11a radio on IHP SG13G2. It gives at least 12 dB of gain
from 5 to 6 GHz and returns from power-down in well under 200 ns, so the
receiver can sleep between beacons. It runs from 1.08 to 1.32 V over -40 to
85 C on sg13_lv devices, with no trim.

The core is an inductively degenerated cascode. A series Lf-Cf branch from the
input gate to the cascode node cancels the gate-drain capacitance of the input
device, which sets the reverse isolation and keeps the stage stable. A mirror
biases the gate through an 11 kOhm rhigh resistor, and a self-timed one-shot
bypasses that resistor for about 40 ns after enable rises, so the gate slews to
its bias at once instead of settling through the resistor.

```
            VDD ──────────────┬──────────────────────┐
                              Ld (coil)              │
  RFIN ─┤├─ Lg ──┬── G ┌──────┴───────── lna_core ───┼────────────┐
       Cblk      │     │   D ── M2 (gate CG, Ccg)    │            │
                 Lf    │        │ X                  │ D ──┤├── RFOUT
                 │     │   Cf ──┤                    │    Cout
                 NF ───┤        M1 (gate G, Cex G-S) │
                       │        │ S ── Ls ── VSS     │
  IREF ────────────────┤ lna_bias: MB, Riso, bypass gate, pull-downs
  EN ──────────────────┤ lna_oneshot: EN → ENB, PRE
                       └─────────────────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC-blocked by Cblk |
| RFOUT | out | 50 ohm RF output, DC-blocked by Cout |
| EN | in | enable, CMOS level, active high; low is power-down |
| IREF | in | 100 uA reference current sunk by the IP, pulled to VSS in power-down |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results at the typical corner

tt, 1.2 V, 27 C, from the schematic (the xschem netlist of lna_core with
estimated wire loads, the four Q = 10 coils and the DC blocks). Every figure
comes from `make tt`, which runs each bench once with `signoff sim` at tt on
nominal devices. The five-corner figures are in the sign-off table that
`signoff run` writes to build/signoff/gracewake_lna/spec/table.md.

| Figure | Value at tt | Limit | Run |
|---|---|---|---|
| Transducer gain, settled -40 dBm tone at 5.5 GHz | 17.64 dB | at least 12 dB | make tt, wakeup bench, schematic |
| Least S21, 5.0 to 6.0 GHz | 15.45 dB | at least 12 dB | make tt, sparam bench, schematic |
| S21 at 5.5 GHz | 17.61 dB | | make tt, sparam bench, schematic |
| Largest NF, 5.0 to 6.0 GHz | 1.98 dB | at most 4.0 dB | make tt, noise bench, schematic |
| Largest S11, 5.0 to 6.0 GHz | -11.42 dB | at most -8 dB | make tt, sparam bench, schematic |
| S12 at 5.5 GHz | -53.24 dB | at most -40 dB | make tt, sparam bench, schematic |
| Largest S22, 5.0 to 6.0 GHz | -3.21 dB | | make tt, sparam bench, schematic |
| Least Rollett K, 0.1 to 30 GHz | 1.92 | above 1 | make tt, sparam bench, schematic |
| Largest \|delta\|, 0.1 to 30 GHz | 0.996 | below 1 | make tt, sparam bench, schematic |
| Wake-up, enable to gain within 1 dB (worse of two wakes) | 39.7 ns | at most 200 ns (stretch 50 ns) | make tt, wakeup bench, schematic |
| Active power, mirror branch included | 8.74 mW | at most 13 mW | make tt, power bench, schematic |
| Core current | 7.18 mA | | make tt, power bench, schematic |
| Power-down supply current | 0.003 uA | at most 2 uA at ff_hot | make tt, pdown bench, schematic |
| Gain after a supply ramp of 10 ns and of 10 us | 17.63 dB | at least 12 dB | make tt, startup bench, schematic |
| Precharge pulse, gate ready time | 39.9 ns, 37.8 ns | | make tt, oneshot bench, schematic |

The power-down row is judged at ff_hot, where the sign-off run reads 0.19 uA.
Over the five corners the sign-off run (`make ci`, schematic) gives at worst 14.28 dB of S21
(ff_hot), 2.61 dB of NF (ss_hot), -9.25 dB of S11 (ff_hot), -50.3 dB of S12
(ss_cold), K of 1.59 (ff_hot) and a 48.2 ns wake (ss_hot).

The Verilog-A model is not written yet, so no figure here comes from a model,
and lna_core is not drawn yet, so none comes from an extracted layout.

## Using it

Simulate the LNA at the typical corner and print its figures:

    make tt

Run the tests of the measurement code and the whole sign-off (this is what CI
runs, through `.ci/run`):

    make ci

Design runs outside sign-off are `make lf-sweep` (the neutralisation coil at
tt) and `make crossings` (slow devices against fast passives and the reverse).
Their results are kept in doc/design_notes.rst.

`make ci` builds the netlists from the schematics, makes a Python environment
in `.venv` (numpy, scipy and scikit-rf from PyPI), runs the pytest suite, runs
the one-shot bench at every corner, prints the open items in `signoff/pending`
and then runs `signoff run signoff/gracewake_lna.toml`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the
specification's limits at every corner and mismatch sample. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on the pending list in `signoff/pending`. The tools used
besides it are ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | lna_cascode, lna_bias and lna_oneshot leaves and the lna_core schematic |
| netlist/ | the coil model and the hand-written top level |
| benches/ | one ngspice deck for each bench |
| python/gracewake/ | measurement code: S-parameters, K, noise figure, wake-up and start-up |
| tests/ | pytest suite, its decks in tests/cases and the deliberate test bugs in tests/faults |
| scripts/ | design runs outside sign-off: the Lf sweep, the crossings and the runner for patched copies |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
