"""Noise figure and per-device noise contributions from an ngspice noise run."""

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from . import netlist, rawdata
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
CELLS = "cells.spice"
CORE = "xdut.xcore."


@dataclass(frozen=True)
class NoiseData:
    """Input-referred, total output and per-device output noise densities."""

    freq: np.ndarray
    inoise: np.ndarray
    onoise: np.ndarray
    devices: dict[str, np.ndarray]


def device_columns(names: list[str]) -> list[str]:
    """The ``onoise_<device>`` columns that hold device totals.

    ngspice also writes each noise source of a device as
    ``onoise_<device>_<source>`` (``_thermal``, ``_1overf`` and so on), and
    those are already part of the device total. A column counts as a source
    when a shorter column is its prefix and it has no sources of its own. This
    keeps a device named r_a_b from being taken for a source of r_a.
    """
    candidates = [n for n in names if n.startswith(PREFIX) and n != TOTAL]
    candidate_set = set(candidates)

    def has_parent(name: str) -> bool:
        parts = name.split("_")
        return any("_".join(parts[:i]) in candidate_set for i in range(2, len(parts)))

    def has_children(name: str) -> bool:
        return any(other.startswith(name + "_") for other in candidates)

    return [n for n in candidates if not has_parent(n) or has_children(n)]


def read_noise(path: str | Path) -> NoiseData:
    """Read a noise plot from a wrdata table or an ASCII rawfile."""
    # Read one real column per name, because a noise plot is real and PSP103
    # repeats some source names.
    table = rawdata.read_any(path, require=("inoise_spectrum", TOTAL), complex_pairs=False)
    if table.scale_name != "frequency":
        raise MeasurementError(f"{table.path}: scale is '{table.scale_name}', not frequency")

    # Device totals
    devices = {
        n[len(PREFIX):]: table.real(n) for n in device_columns(list(table.columns))
    }
    if not devices:
        raise MeasurementError(
            f"{table.path}: no onoise_<device> columns (run .noise with pts_per_summary 1)"
        )

    # Check the densities
    onoise = table.real(TOTAL)
    if np.any(onoise <= 0):
        f = table.scale[np.flatnonzero(onoise <= 0)[0]]
        raise MeasurementError(f"{table.path}: onoise_spectrum is not positive at {f:.9g} Hz")
    inoise = table.real("inoise_spectrum")
    if np.any(inoise < 0) or any(np.any(v < 0) for v in devices.values()):
        raise MeasurementError(f"{table.path}: a noise density is negative")

    return NoiseData(freq=table.scale, inoise=inoise, onoise=onoise, devices=devices)


def excess(data: NoiseData, t0: float = T0, rs: float = RS) -> np.ndarray:
    """F - 1 at each frequency.

    ngspice refers inoise to the EMF of the source, whose own resistor is
    noiseless in the bench, so F = 1 + inoise^2 / (4 k T0 Rs).
    """
    return data.inoise**2 / (4 * BOLTZMANN * t0 * rs)


def added_factors(data: NoiseData, t0: float = T0, rs: float = RS) -> dict[str, np.ndarray]:
    """Added noise factor of each device.

    A device adds its share of the output noise power times F - 1. The shares
    must sum to F - 1 within 1 % to show that no device was dropped or
    counted twice.
    """
    excess_factor = excess(data, t0, rs)
    added = {name: (v / data.onoise) ** 2 * excess_factor for name, v in data.devices.items()}

    # Sum check
    total = np.sum(list(added.values()), axis=0)
    error = np.abs(total - excess_factor)
    bad = error > SUM_RTOL * excess_factor
    if bad.any():
        relative = error / np.maximum(excess_factor, np.finfo(float).tiny)
        i = int(np.argmax(np.where(bad, relative, 0)))
        raise MeasurementError(
            f"device noise check: the devices' added factors sum to {total[i]:.6g}, "
            f"F-1 is {excess_factor[i]:.6g} at {data.freq[i]:.9g} Hz (more than 1 % apart: "
            "a device missing or counted twice)"
        )
    return added


def parse_group(text: str) -> tuple[str, list[str]]:
    """Split 'NAME=SUB1,SUB2' into the name and its lower-case substrings."""
    name, sep, substrings = text.partition("=")
    parts = [s.strip().lower() for s in substrings.split(",") if s.strip()]
    if not sep or not re.fullmatch(r"[A-Za-z0-9_]+", name) or not parts:
        raise MeasurementError(f"--group {text!r}: expected NAME=SUBSTRING[,SUBSTRING...]")
    return name, parts


def parse_role(text: str) -> tuple[str, list[tuple[str, str]]]:
    """Split 'NAME=KEY:VALUE,...' into the name and its lower-case conditions."""
    name, sep, rest = text.partition("=")
    conditions = [tuple(c.strip().lower().partition(":")[::2]) for c in rest.split(",")]
    if not sep or not re.fullmatch(r"[A-Za-z0-9_]+", name) or not all(all(c) for c in conditions):
        raise MeasurementError(f"--role {text!r}: expected NAME=KEY:VALUE[,KEY:VALUE...]")
    unknown = [key for key, _ in conditions if key not in netlist.KEYS]
    if unknown:
        raise MeasurementError(f"--role {text!r}: unknown condition {unknown[0]!r} "
                               f"(known: {', '.join(netlist.KEYS)})")
    return name, conditions


def role_prefixes(
    cells: str | Path, roles: list[tuple[str, list[tuple[str, str]]]]
) -> list[tuple[str, list[str]]]:
    """Noise-name prefix of every lna_core device that each role selects in cells.

    A prefix ends in a dot, so xdut.xcore.x6. takes x6 and not x60.
    """
    devices = netlist.flatten(cells)
    result = []
    for name, conditions in roles:
        paths = netlist.select(devices, conditions)
        if not paths:
            text = ",".join(f"{k}:{v}" for k, v in conditions)
            raise MeasurementError(f"role '{name}' ({text}) matches no device of "
                                   f"{netlist.TOP} in {cells}")
        result.append((name, [f"{CORE}{path}." for path in paths]))
    return result


def group_factors(
    added: dict[str, np.ndarray],
    groups: list[tuple[str, list[str]]],
    roles: list[tuple[str, list[str]]] | None = None,
) -> dict[str, np.ndarray]:
    """Summed added factor of the devices of each group and each role.

    A group takes the devices whose names contain any of its substrings. A
    role takes those that contain its prefixes, and every prefix must find a
    device. No device may be counted by two groups or roles.
    """
    members = {}
    for name, substrings in groups:
        # A group is a plain substring match, so xcascode.xm2b would also take xcascode.xm2bx.
        members[name] = [d for d in added if any(s.lower() in d.lower() for s in substrings)]
        if not members[name]:
            raise MeasurementError(
                f"group '{name}' ({','.join(substrings)}) matches no device "
                f"(devices: {', '.join(added)})"
            )
    for name, prefixes in roles or []:
        members[name] = []
        for prefix in prefixes:
            found = [d for d in added if prefix in d.lower()]
            if not found:
                raise MeasurementError(f"role '{name}': {prefix} has no noise vector")
            members[name] += found

    # Double counting
    owner: dict[str, str] = {}
    for name, devices in members.items():
        for device in devices:
            if owner.setdefault(device, name) != name:
                raise MeasurementError(f"device {device} is counted by both "
                                       f"'{owner[device]}' and '{name}'")
    return {name: np.sum([added[d] for d in dict.fromkeys(devices)], axis=0)
            for name, devices in members.items()}


def figures(
    data: NoiseData,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    groups: list[tuple[str, list[str]]] | None = None,
    t0: float = T0,
    rs: float = RS,
    roles: list[tuple[str, list[str]]] | None = None,
) -> dict[str, float]:
    """Printed figures by name, with each role given by its noise-name prefixes."""
    if t0 <= 0 or rs <= 0:
        raise MeasurementError(f"T0 = {t0} K and Rs = {rs} ohm must be positive")

    # Noise figure
    nf_db = 10 * np.log10(1 + excess(data, t0, rs))
    inband = band_mask(data.freq, band[0], band[1], "noise band")
    spots = [band[0], freq, band[1]]
    indices = [index_of(data.freq, f, "noise") for f in spots]
    added = added_factors(data, t0, rs)
    result = {
        "nf_max_db": float(np.max(nf_db[inband])),
        "nf_db": float(nf_db[indices[1]]),
    }

    # Device groups and roles at the spots
    for name, values in group_factors(added, groups or [], roles).items():
        for f, i in zip(spots, indices):
            result[f"f_{name}_{freq_label(f)}"] = float(values[i])
    return result


def partner_name(file: str, tag: str) -> str:
    """A setting's file beside the high-gain one, for example noise.raw and _lp give noise_lp.raw."""
    path = Path(file)
    return str(path.with_name(f"{path.stem}{tag}{path.suffix}"))


def lg_name(file: str) -> str:
    """Low-gain file beside a high-gain one, for example noise.raw gives noise_lg.raw."""
    return partner_name(file, "_lg")


def nf_max_db(data: NoiseData, band: tuple[float, float], t0: float, rs: float, what: str) -> float:
    """Largest NF in band of one noise run."""
    nf_db = 10 * np.log10(1 + excess(data, t0, rs))
    return float(np.max(nf_db[band_mask(data.freq, band[0], band[1], f"{what} noise band")]))


def measure(
    folder: str | Path,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    groups: list[tuple[str, list[str]]] | None = None,
    t0: float = T0,
    rs: float = RS,
    file: str = FILE,
    lg_file: str | None = None,
    roles: list[tuple[str, list[tuple[str, str]]]] | None = None,
    lp: bool = False,
) -> dict[str, float]:
    """Figures of the high-gain noise file and its low-gain partner in folder.

    With lp, the LP files beside the high-gain one (noise_lp and noise_lp_lg)
    give the largest NF of each gain mode in LP.

    The device groups and roles are taken from the high-gain file only. Roles
    select devices of lna_core in the cells.spice beside that file.
    """
    folder = Path(folder)
    path = folder / file
    prefixes = role_prefixes(path.parent / CELLS, roles) if roles else None
    result = figures(read_noise(path), band, freq, groups, t0, rs, prefixes)

    # Low gain
    low = read_noise(folder / (lg_file or lg_name(file)))
    result["lg_nf_max_db"] = nf_max_db(low, band, t0, rs, "low-gain")

    # LP in each gain mode
    if lp:
        for prefix in ("lp", "lp_lg"):
            data = read_noise(folder / partner_name(file, f"_{prefix}"))
            result[f"{prefix}_nf_max_db"] = nf_max_db(data, band, t0, rs, prefix)
    return result


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.noise", "noise figure and noise added by device groups")
    result.add_argument("--file", default=FILE,
                        help="noise plot in the run folder: wrdata table or ASCII rawfile "
                        "(default noise.dat)")
    result.add_argument("--lg-file", default=None,
                        help="low-gain noise plot in the run folder (default: the --file name "
                        "with _lg before its suffix, such as noise_lg.raw)")
    result.add_argument("--band", nargs=2, type=float, default=list(BAND), metavar=("LO", "HI"),
                        help="band edges in Hz (default 5e9 6e9)")
    result.add_argument("--freq", type=float, default=FREQ,
                        help="spot frequency in Hz (default 5.5e9)")
    result.add_argument("--t0", type=float, default=T0,
                        help="reference temperature in K (default 290)")
    result.add_argument("--rs", type=float, default=RS,
                        help="source resistance in ohm (default 50)")
    result.add_argument("--group", action="append", default=[], metavar="NAME=SUB[,SUB...]",
                        help="device group by name substrings, case-insensitive (repeatable)")
    result.add_argument("--role", action="append", default=[], metavar="NAME=KEY:NET[,...]",
                        help="lna_core devices by terminal nets (d, g, s, b) and model, "
                        "for example m1=g:g (repeatable)")
    result.add_argument("--lp", action="store_true",
                        help="also read the LP files (the --file name with _lp and _lp_lg "
                        "before its suffix) and print their largest NF")
    return result


def _measure(args: argparse.Namespace) -> dict[str, float]:
    groups = [parse_group(g) for g in args.group]
    roles = [parse_role(r) for r in args.role]
    names = [n for n, _ in groups + roles]
    if len(set(names)) != len(names):
        raise MeasurementError(f"--group and --role names repeat: {', '.join(names)}")
    return measure(run_dir(args.dir), tuple(args.band), args.freq, groups, args.t0, args.rs,
                   args.file, args.lg_file, roles, args.lp)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.noise", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
