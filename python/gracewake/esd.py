"""Gain and ESD diode currents under one input tone, and their onset and compression over a level sweep."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import envelope, rawdata
from .common import MeasurementError, main_frame, parser, print_figures, run_dir

FREQ = 5.5e9
RS = 50.0
FILE = "esd_tran.dat"
WINDOW = 10e-9
ONSET_UA = 1.0
COMPRESSION_DB = 1.0


def tone(time: np.ndarray, values: np.ndarray, freq: float, start: float) -> float:
    """Amplitude of the tone in values from start on, by a least-squares fit on the samples.

    The fit reads the simulator's own points. Interpolating them onto a uniform
    grid first, as the envelope does, loses about 0.2 % of the amplitude.
    """
    inside = time >= start
    phase = 2 * np.pi * freq * time[inside]
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    coefficients = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def measure(folder: str | Path, freq: float = FREQ) -> dict[str, float]:
    """Figures of the esd_tran.dat in folder, over its last WINDOW."""
    tran = rawdata.read(Path(folder) / FILE, require=("src", "rfin", "out", "ivdd", "ivss"))
    if tran.scale_name != "time":
        raise MeasurementError(f"{tran.path}: scale is '{tran.scale_name}', not time")
    time = tran.scale
    src, rfin, out = tran.real("src"), tran.real("rfin"), tran.real("out")
    ivdd, ivss = tran.real("ivdd"), tran.real("ivss")
    end = float(time[-1])
    start = end - WINDOW

    # Gain over the window, settled against the window before it. The envelope
    # starts two cycles early because its samples sit at the middle of each cycle.
    env = envelope.gain(time, src, out, freq, end - 2 * WINDOW - 2 / freq, end)
    gain_db, drift = envelope.settled(env, end, "esd drive", WINDOW, 2 * WINDOW)
    failure = envelope.drift_failure(drift, "esd drive", 2 * WINDOW)
    if failure:
        raise MeasurementError(failure)
    pin_w = tone(time, src, freq, start) ** 2 / (8 * RS)

    # Diode currents count positive when forward. The VDD diode takes current
    # out of the pad and the VSS diode feeds it in, so their pull on the pad is
    # the difference.
    pad = tone(time, (src - rfin) / RS, freq, start)
    diodes = tone(time, ivdd - ivss, freq, start)
    inside = time >= start
    return {
        "pin_dbm": 10 * np.log10(pin_w / 1e-3),
        "gain_db": gain_db,
        "gain_drift_db": drift,
        "esd_vdd_dc_ua": envelope.dc_level(time, ivdd, freq, WINDOW) * 1e6,
        "esd_vss_dc_ua": envelope.dc_level(time, ivss, freq, WINDOW) * 1e6,
        "esd_vdd_peak_ua": float(ivdd[inside].max()) * 1e6,
        "esd_vss_peak_ua": float(ivss[inside].max()) * 1e6,
        "esd_share_pct": 100 * diodes / pad,
    }


def onset(levels: np.ndarray, currents: np.ndarray, threshold: float = ONSET_UA) -> float | None:
    """Lowest level where the current reaches threshold, or None within the sweep.

    Between two levels we interpolate log10 of the current, since a diode's
    current is exponential in its voltage.
    """
    above = np.flatnonzero(currents >= threshold)
    if not above.size:
        return None
    k = int(above[0])
    if k == 0:
        raise MeasurementError(f"the diodes carry {currents[0]:.3g} uA at the lowest level, "
                               f"{levels[0]:.4g} dBm: start the sweep lower")
    low, high = np.log10(max(currents[k - 1], threshold * 1e-9)), np.log10(currents[k])
    share = (np.log10(threshold) - low) / (high - low)
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def compression(levels: np.ndarray, gains: np.ndarray, drop: float = COMPRESSION_DB) -> float | None:
    """Input level where the gain is drop dB under its value at the lowest level, or None."""
    target = gains[0] - drop
    below = np.flatnonzero(gains <= target)
    if not below.size:
        return None
    k = int(below[0])
    share = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def sweep(folder: str | Path) -> tuple[list[dict[str, float]], dict[str, float | None]]:
    """Each run folder's figures under folder by level, and the onset and compression points."""
    runs = sorted(path.parent for path in Path(folder).glob(f"*/{FILE}"))
    if len(runs) < 2:
        raise MeasurementError(f"{folder}: {len(runs)} run folder(s) with {FILE}, a sweep needs two")
    rows = sorted((measure(run) for run in runs), key=lambda row: row["pin_dbm"])
    levels = np.array([row["pin_dbm"] for row in rows])
    if np.any(np.diff(levels) < 0.1):
        raise MeasurementError(f"{folder}: two runs at the same level")
    dc = np.array([max(row["esd_vdd_dc_ua"], row["esd_vss_dc_ua"]) for row in rows])
    gains = np.array([row["gain_db"] for row in rows])
    return rows, {"esd_onset_dbm": onset(levels, dc), "p1db_dbm": compression(levels, gains)}


def _sweep_main(folder: str) -> int:
    try:
        rows, points = sweep(folder)
    except MeasurementError as exc:
        print(f"gracewake.esd: error: {exc}", file=sys.stderr)
        return 1

    print(f"{'Pin dBm':>8} {'Gain dB':>8} {'VDD DC uA':>10} {'VSS DC uA':>10} "
          f"{'VDD peak uA':>12} {'VSS peak uA':>12} {'Share %':>8}")
    for row in rows:
        print(f"{row['pin_dbm']:8.2f} {row['gain_db']:8.2f} {row['esd_vdd_dc_ua']:10.3g} "
              f"{row['esd_vss_dc_ua']:10.3g} {row['esd_vdd_peak_ua']:12.3g} "
              f"{row['esd_vss_peak_ua']:12.3g} {row['esd_share_pct']:8.3g}")
    top = rows[-1]["pin_dbm"]
    found = {name: value for name, value in points.items() if value is not None}
    print_figures(found)
    for name in points.keys() - found.keys():
        print(f"{name}: not reached up to {top:.2f} dBm")
    return 0


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.esd", "gain and ESD diode currents of one tone level")
    result.add_argument("--sweep", metavar="FOLDER",
                        help="every run folder under FOLDER: a table, the level where either "
                             f"diode's rectified current reaches {ONSET_UA:g} uA and the "
                             f"{COMPRESSION_DB:g} dB compression point")
    return result


def main(argv: list[str] | None = None) -> int:
    try:
        options = _parser().parse_args(argv)
    except MeasurementError as exc:
        print(f"gracewake.esd: error: {exc}", file=sys.stderr)
        return 1
    if options.sweep:
        return _sweep_main(options.sweep)
    return main_frame("gracewake.esd", _parser, lambda args: measure(run_dir(args.dir)), argv)


if __name__ == "__main__":
    raise SystemExit(main())
