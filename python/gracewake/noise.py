"""Noise figure and per-device noise contributions from an ngspice ``.noise`` run.

``noise.dat`` comes from ``.noise`` with pts_per_summary = 1, written with
``wrdata noise.dat all`` or with named columns (each header name is one real
column, as a noise plot is real), or as an ASCII rawfile of the noise plot
(``--file noise.raw``): ``inoise_spectrum`` (input-
referred density in V/sqrt(Hz), referred to the open-circuit EMF of the
source, whose own resistor is noiseless), ``onoise_spectrum`` and one
``onoise_<device>`` column per device. ngspice also writes the sources of a
device as ``onoise_<device>_<source>`` (``_thermal``, ``_1overf``, ...); those
are parts of the device's total and are not counted again.

    F = 1 + inoise^2 / (4 k T0 Rs)
    added factor of a device = (onoise_dev / onoise_spectrum)^2 (F - 1)

The added factors of all devices must sum to F - 1 within 1 %: that proves no
device was dropped or counted twice.

Usage: python -m gracewake.noise [DIR] [--file NAME] [--band LO HI] [--freq F] [--t0 K]
           [--rs OHM] [--group NAME=SUBSTRING[,SUBSTRING...]]...
"""

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from . import rawdata
from .common import (
    MeasurementError,
    band_mask,
    freq_label,
    index_of,
    main_frame,
    parser,
    run_dir,
)

BAND = (5.0e9, 6.0e9)
FREQ = 5.5e9
T0 = 290.0
RS = 50.0
FILE = "noise.dat"
SUM_RTOL = 0.01
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"


@dataclass(frozen=True)
class NoiseData:
    """Noise densities: freq, input-referred, output total, output per device."""

    freq: np.ndarray
    inoise: np.ndarray
    onoise: np.ndarray
    devices: dict[str, np.ndarray]


def device_columns(names: list[str]) -> list[str]:
    """The ``onoise_<device>`` columns that are device totals.

    A column ``onoise_X_Y`` is a source of device X when ``onoise_X`` exists
    and ``onoise_X_Y`` has no sources of its own; a column with sources of its
    own is a device (so device 'r_a_b' is not taken for a source of 'r_a').
    """
    cands = [n for n in names if n.startswith(PREFIX) and n != TOTAL]
    cset = set(cands)

    def has_parent(name: str) -> bool:
        parts = name.split("_")
        return any("_".join(parts[:i]) in cset for i in range(2, len(parts)))

    def has_children(name: str) -> bool:
        return any(other.startswith(name + "_") for other in cands)

    return [n for n in cands if not has_parent(n) or has_children(n)]


def read_noise(path: str | Path) -> NoiseData:
    """Read a noise plot strictly: a wrdata table or an ASCII rawfile."""
    table = rawdata.read_any(path, require=("inoise_spectrum", TOTAL), complex_pairs=False)
    if table.scale_name != "frequency":
        raise MeasurementError(f"{table.path}: scale is '{table.scale_name}', not frequency")
    devices = {
        n[len(PREFIX):]: table.real(n) for n in device_columns(list(table.columns))
    }
    if not devices:
        raise MeasurementError(
            f"{table.path}: no onoise_<device> columns (run .noise with pts_per_summary 1)"
        )
    onoise = table.real(TOTAL)
    if np.any(onoise <= 0):
        f = table.scale[np.flatnonzero(onoise <= 0)[0]]
        raise MeasurementError(f"{table.path}: onoise_spectrum is not positive at {f:.9g} Hz")
    inoise = table.real("inoise_spectrum")
    if np.any(inoise < 0) or any(np.any(v < 0) for v in devices.values()):
        raise MeasurementError(f"{table.path}: a noise density is negative")
    return NoiseData(freq=table.scale, inoise=inoise, onoise=onoise, devices=devices)


def excess(data: NoiseData, t0: float = T0, rs: float = RS) -> np.ndarray:
    """F - 1 at each frequency."""
    return data.inoise**2 / (4 * BOLTZMANN * t0 * rs)


def added_factors(data: NoiseData, t0: float = T0, rs: float = RS) -> dict[str, np.ndarray]:
    """Added noise factor of each device, checked to sum to F - 1 within 1 %."""
    fm1 = excess(data, t0, rs)
    added = {name: (v / data.onoise) ** 2 * fm1 for name, v in data.devices.items()}
    total = np.sum(list(added.values()), axis=0)
    err = np.abs(total - fm1)
    bad = err > SUM_RTOL * fm1
    if bad.any():
        i = int(np.argmax(np.where(bad, err / np.maximum(fm1, np.finfo(float).tiny), 0)))
        raise MeasurementError(
            f"device noise check: the devices' added factors sum to {total[i]:.6g}, "
            f"F-1 is {fm1[i]:.6g} at {data.freq[i]:.9g} Hz (more than 1 % apart: "
            "a device missing or counted twice)"
        )
    return added


def parse_group(text: str) -> tuple[str, list[str]]:
    """'NAME=SUB1,SUB2' -> ('NAME', ['sub1', 'sub2'])."""
    name, sep, subs = text.partition("=")
    parts = [s.strip().lower() for s in subs.split(",") if s.strip()]
    if not sep or not re.fullmatch(r"[A-Za-z0-9_]+", name) or not parts:
        raise MeasurementError(f"--group {text!r}: expected NAME=SUBSTRING[,SUBSTRING...]")
    return name, parts


def group_factors(
    added: dict[str, np.ndarray], groups: list[tuple[str, list[str]]]
) -> dict[str, np.ndarray]:
    """Sum of the added factors of the devices whose names contain a substring."""
    out = {}
    for name, subs in groups:
        members = [d for d in added if any(s.lower() in d.lower() for s in subs)]
        if not members:
            raise MeasurementError(
                f"group '{name}' ({','.join(subs)}) matches no device (devices: {', '.join(added)})"
            )
        out[name] = np.sum([added[d] for d in members], axis=0)
    return out


def figures(
    data: NoiseData,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    groups: list[tuple[str, list[str]]] | None = None,
    t0: float = T0,
    rs: float = RS,
) -> dict[str, float]:
    """The printed figures of a NoiseData."""
    if t0 <= 0 or rs <= 0:
        raise MeasurementError(f"T0 = {t0} K and Rs = {rs} ohm must be positive")
    nf_db = 10 * np.log10(1 + excess(data, t0, rs))
    inband = band_mask(data.freq, band[0], band[1], "noise band")
    spots = [band[0], freq, band[1]]
    idx = [index_of(data.freq, f, "noise") for f in spots]
    added = added_factors(data, t0, rs)
    out = {
        "nf_max_db": float(np.max(nf_db[inband])),
        "nf_db": float(nf_db[idx[1]]),
    }
    for name, values in group_factors(added, groups or []).items():
        for f, i in zip(spots, idx):
            out[f"f_{name}_{freq_label(f)}"] = float(values[i])
    return out


def measure(
    folder: str | Path,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    groups: list[tuple[str, list[str]]] | None = None,
    t0: float = T0,
    rs: float = RS,
    file: str = FILE,
) -> dict[str, float]:
    """Read the noise file in folder and return the figures by name."""
    return figures(read_noise(Path(folder) / file), band, freq, groups, t0, rs)


def _parser() -> argparse.ArgumentParser:
    p = parser("gracewake.noise", "noise figure and noise added by device groups")
    p.add_argument("--file", default=FILE,
                   help="noise plot in the run folder: wrdata table or ASCII rawfile "
                   "(default noise.dat)")
    p.add_argument("--band", nargs=2, type=float, default=list(BAND), metavar=("LO", "HI"),
                   help="band edges in Hz (default 5e9 6e9)")
    p.add_argument("--freq", type=float, default=FREQ, help="spot frequency in Hz (default 5.5e9)")
    p.add_argument("--t0", type=float, default=T0, help="reference temperature in K (default 290)")
    p.add_argument("--rs", type=float, default=RS, help="source resistance in ohm (default 50)")
    p.add_argument("--group", action="append", default=[], metavar="NAME=SUB[,SUB...]",
                   help="device group by name substrings, case-insensitive (repeatable)")
    return p


def _measure(args: argparse.Namespace) -> dict[str, float]:
    groups = [parse_group(g) for g in args.group]
    names = [n for n, _ in groups]
    if len(set(names)) != len(names):
        raise MeasurementError(f"--group names repeat: {', '.join(names)}")
    return measure(run_dir(args.dir), tuple(args.band), args.freq, groups, args.t0, args.rs,
                   args.file)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.noise", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
