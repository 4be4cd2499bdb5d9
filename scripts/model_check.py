"""Model against the extracted transistors at the run's corner: band table and two-tone IIP3."""
import argparse
import sys
from pathlib import Path

import numpy as np

from gracewake import model, noise
from gracewake.common import MeasurementError

BAND = np.arange(5.0e9, 6.0e9 + 1, 0.25e9)
LEVELS = (0.02, 0.04)
NAMES = {"hg": "high gain", "lg": "low gain", "hg_lp": "high gain, LP", "lg_lp": "low gain, LP"}


def band_table(run: Path) -> list[str]:
    rows = ["| mode | GHz | S21 tr. | S21 model | S11 tr. | S11 model | NF tr. | NF model |",
            "|---|---|---|---|---|---|---|---|"]
    transistors = model.s_at(run / "sparam")
    models = model.s_at(run / "model_sparam")
    for mode in model.MODES:
        s_tr, s_model = transistors[mode], models[mode]
        n_tr = noise.read_noise(model.mode_file(run / "noise", mode, "noise", ".raw"))
        n_model = noise.read_noise(model.mode_file(run / "model_noise", mode, "noise", ".raw"))
        for f in BAND:
            i = int(np.argmin(abs(s_tr.freq - f)))
            j = int(np.argmin(abs(n_tr.freq - f)))
            cells = [20 * np.log10(abs(s.s[i, row, 0])) for row in (1, 0) for s in (s_tr, s_model)]
            cells += [10 * np.log10(1 + noise.excess(n)[j]) for n in (n_tr, n_model)]
            rows.append(f"| {mode} | {f / 1e9:.2f} | " + " | ".join(f"{c:.2f}" for c in cells) + " |")
    return rows


def run_corner(run: Path) -> str:
    """Corner named by the title line of the run's header."""
    title = (run / "header.spice").read_text().splitlines()[:1]
    if not title or not title[0].startswith("* "):
        raise MeasurementError(f"{run / 'header.spice'} has no title line naming its corner")
    return title[0][2:].strip()


def transistor_iip3(run: Path, out: Path, corner: str) -> list[str]:
    rows = []
    netlist = str(Path("netlist/gracewake_lna.spice").resolve())
    modelled = model.two_tone(run / "model_twotone")
    for level in LEVELS:
        folder = out / corner / f"twotone_{level}"
        for lp in (False, True):
            title = f"two tones of {level} V at {corner}, transistors" + ", LP high" * lp
            deck = model.compose(model.DECKS["twotone"], title, str(run / "header.spice"),
                                 [str(run / "cells.spice"), netlist], lp=lp)
            deck = deck.replace(f"level={LEVELS[0]} ", f"level={level} ")
            setting = folder.with_name(folder.name + "_lp" * lp)
            model.simulate(setting, deck, timeout=3600)
            if f"level={level} " not in (setting / "run.sp").read_text():
                raise MeasurementError(f"level {level} did not reach the deck")
        found = model.two_tone(folder, level)
        for mode, name in NAMES.items():
            rows.append(f"{corner}, {name}, {level * 1e3:.0f} mV EMF per tone: IIP3 "
                        f"{found[mode]:.2f} dBm transistors, {modelled[mode]:.2f} dBm model, "
                        f"model {modelled[mode] - found[mode]:+.2f} dB")
    return rows


def main() -> int:
    args = argparse.ArgumentParser(description=__doc__)
    args.add_argument("run", type=Path, help="the model bench's run folder at the corner")
    args.add_argument("out", type=Path, help="folder for the transistor two-tone runs")
    args.add_argument("--corner", help="the corner that the run folder must hold (default: "
                      "whichever its header names)")
    args.add_argument("--band-only", action="store_true", help="skip the two-tone runs")
    options = args.parse_args()
    options.run = options.run.resolve()
    try:
        corner = run_corner(options.run)
        if options.corner and corner != options.corner:
            raise MeasurementError(f"{options.run} holds corner {corner}, not {options.corner}")
        lines = [f"corner {corner}"] + band_table(options.run)
        if not options.band_only:
            lines += transistor_iip3(options.run, options.out, corner)
    except (MeasurementError, OSError) as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
