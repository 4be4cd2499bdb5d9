"""Model against the extracted transistors at the run's corner: band table and two-tone IIP3."""
import argparse
import sys
from pathlib import Path

import numpy as np

from gracewake import model, noise, sparam
from gracewake.common import MeasurementError

BAND = np.arange(5.0e9, 6.0e9 + 1, 0.25e9)
LEVELS = (0.02, 0.04)


def band_table(run: Path) -> list[str]:
    rows = ["| mode | GHz | S21 tr. | S21 model | S11 tr. | S11 model | NF tr. | NF model |",
            "|---|---|---|---|---|---|---|---|"]
    for mode, suffix in model.MODES.items():
        files = sparam.FILES if mode == "hg" else sparam.LG_FILES
        s_tr = sparam.read_sparams(run / "sparam", files)
        s_model = sparam.read_sparams(run / "model_sparam", files)
        n_tr = noise.read_noise(run / f"noise/noise{suffix}.raw")
        n_model = noise.read_noise(run / f"model_noise/noise{suffix}.raw")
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
        title = f"two tones of {level} V at {corner}, transistors"
        deck = model.compose(model.DECKS["twotone"], title, str(run / "header.spice"),
                             [str(run / "cells.spice"), netlist])
        deck = deck.replace(f"level={LEVELS[0]} ", f"level={level} ")
        folder = out / corner / f"twotone_{level}"
        model.simulate(folder, deck, timeout=3600)
        if f"level={level} " not in (folder / "run.sp").read_text():
            raise MeasurementError(f"level {level} did not reach the deck")
        found = model.two_tone(folder, level)
        for mode, name in (("hg", "high gain"), ("lg", "low gain")):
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
