"""Helpers shared by the measurement modules."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import Callable, Mapping

import numpy as np

# We match frequencies to within 1e-9 because ngspice prints only 9 significant
# digits, and a sweep point meant to be 5.5 GHz must still be found.
FREQ_RTOL = 1e-9


class MeasurementError(Exception):
    """A check that cannot run or that failed, described in one line."""


def run_dir(value: str | None) -> Path:
    """Run folder from the argument or from $SIGNOFF_DIR."""
    if not value:
        value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise MeasurementError("no run folder: give it as the first argument or set SIGNOFF_DIR")

    path = Path(value)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def freq_label(freq: float) -> str:
    """Frequency in GHz as a name part, for example 5.5e9 gives '5g5'."""
    text = f"{freq / 1e9:.6f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "g").replace("-", "m")


def index_of(freq: np.ndarray, f0: float, what: str) -> int:
    """Index of the point at f0 to print resolution."""
    hits = np.flatnonzero(np.abs(freq - f0) <= FREQ_RTOL * abs(f0))
    if hits.size != 1:
        raise MeasurementError(f"{what}: no point at exactly {f0:.9g} Hz")
    return int(hits[0])


def band_mask(freq: np.ndarray, lo: float, hi: float, what: str) -> np.ndarray:
    """Points from lo to hi inclusive, where the data must cover the whole band."""
    if not lo < hi:
        raise MeasurementError(f"{what}: band {lo:.9g} to {hi:.9g} Hz is empty")

    # Band coverage
    if freq[0] > lo * (1 + FREQ_RTOL) or freq[-1] < hi * (1 - FREQ_RTOL):
        raise MeasurementError(
            f"{what}: data spans {freq[0]:.9g} to {freq[-1]:.9g} Hz, "
            f"does not cover {lo:.9g} to {hi:.9g} Hz"
        )

    # Points inside the band
    lower = lo * (1 - FREQ_RTOL)
    upper = hi * (1 + FREQ_RTOL)
    mask = (freq >= lower) & (freq <= upper)
    if not mask.any():
        raise MeasurementError(f"{what}: no point from {lo:.9g} to {hi:.9g} Hz")
    return mask


def db20(x: np.ndarray | float, floor: float = 0.0) -> np.ndarray | float:
    """Magnitude in dB, with magnitudes below floor read as floor.

    With the default floor of 0 a zero magnitude raises an error instead of
    giving -inf.
    """
    magnitude = np.maximum(np.abs(x), floor)
    if np.any(magnitude == 0):
        raise MeasurementError("magnitude of zero has no value in dB")
    return 20.0 * np.log10(magnitude)


def crossings(time: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Interpolated times of the rising and of the falling crossings of level."""
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1]) + 1
    t0, t1, v0, v1 = time[change - 1], time[change], v[change - 1], v[change]
    t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change]
    return t[rising], t[~rising]


class _Parser(argparse.ArgumentParser):
    """Argument parser that reports usage errors as a MeasurementError."""

    def error(self, message: str) -> None:  # type: ignore[override]
        raise MeasurementError(f"usage: {message}")


def parser(prog: str, description: str) -> argparse.ArgumentParser:
    """Argument parser with the run folder as an optional first argument."""
    result = _Parser(prog=f"python -m {prog}", description=description)
    result.add_argument("dir", nargs="?", default=None, help="run folder (default: $SIGNOFF_DIR)")
    return result


def env_float(name: str, what: str) -> float:
    """Number from an environment variable that stands in for an option."""
    text = os.environ.get(name, "")
    if not text:
        raise MeasurementError(f"{what} not given: pass it or set {name}")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name}={text!r} is not a number") from None


def print_figures(figures: Mapping[str, float], stream=None) -> None:
    """Print each figure as a 'name = value' line."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main_frame(
    prog: str,
    build: Callable[[], argparse.ArgumentParser],
    measure: Callable[[argparse.Namespace], Mapping[str, float]],
    argv: list[str] | None,
) -> int:
    """Run one measurement and print either all of its figures or one error line."""
    try:
        args = build().parse_args(argv)
        figures = measure(args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"figure {name} is not finite ({value})")
    except MeasurementError as exc:
        text = " ".join(str(exc).split())
        print(f"{prog}: error: {text}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0
