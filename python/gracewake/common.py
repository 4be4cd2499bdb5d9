"""Shared pieces of the measurement tools: the error type, frequency look-ups
and the command-line frame that prints figures as ``name = value`` lines."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path
from typing import Callable, Mapping

import numpy as np

# Relative tolerance for "exactly this frequency": ngspice prints 9 significant
# digits, so a sweep point that is meant to be 5.5 GHz reads back as 5.5e9.
FREQ_RTOL = 1e-9


class MeasurementError(Exception):
    """A check that cannot run, or a check that failed.

    The message is one line and names the file or the check and its numbers.
    """


def run_dir(value: str | None) -> Path:
    """The run folder: the positional argument, else $SIGNOFF_DIR."""
    if not value:
        value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise MeasurementError("no run folder: give it as the first argument or set SIGNOFF_DIR")
    path = Path(value)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def freq_label(freq: float) -> str:
    """Name part for a frequency in GHz: 5.0e9 -> '5g0', 5.5e9 -> '5g5'."""
    text = f"{freq / 1e9:.6f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "g").replace("-", "m")


def index_of(freq: np.ndarray, f0: float, what: str) -> int:
    """Index of the point at exactly f0 (to print resolution), else an error."""
    hits = np.flatnonzero(np.abs(freq - f0) <= FREQ_RTOL * abs(f0))
    if hits.size != 1:
        raise MeasurementError(f"{what}: no point at exactly {f0:.9g} Hz")
    return int(hits[0])


def band_mask(freq: np.ndarray, lo: float, hi: float, what: str) -> np.ndarray:
    """Points from lo to hi inclusive; the data must span the whole band."""
    if not lo < hi:
        raise MeasurementError(f"{what}: band {lo:.9g} to {hi:.9g} Hz is empty")
    lo_in = lo * (1 - FREQ_RTOL)
    hi_in = hi * (1 + FREQ_RTOL)
    if freq[0] > lo * (1 + FREQ_RTOL) or freq[-1] < hi * (1 - FREQ_RTOL):
        raise MeasurementError(
            f"{what}: data spans {freq[0]:.9g} to {freq[-1]:.9g} Hz, "
            f"does not cover {lo:.9g} to {hi:.9g} Hz"
        )
    mask = (freq >= lo_in) & (freq <= hi_in)
    if not mask.any():
        raise MeasurementError(f"{what}: no point from {lo:.9g} to {hi:.9g} Hz")
    return mask


def db20(x: np.ndarray | float, floor: float = 0.0) -> np.ndarray | float:
    """20 log10 |x|.

    floor: magnitudes below it read as floor (a resolution limit); with the
    default 0 a zero magnitude is an error instead of -inf."""
    mag = np.maximum(np.abs(x), floor)
    if np.any(mag == 0):
        raise MeasurementError("magnitude of zero has no value in dB")
    return 20.0 * np.log10(mag)


class _Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one-line MeasurementErrors."""

    def error(self, message: str) -> None:  # type: ignore[override]
        raise MeasurementError(f"usage: {message}")


def parser(prog: str, description: str) -> argparse.ArgumentParser:
    """Argument parser with the run folder as the optional first argument."""
    p = _Parser(prog=f"python -m {prog}", description=description)
    p.add_argument("dir", nargs="?", default=None, help="run folder (default: $SIGNOFF_DIR)")
    return p


def env_float(name: str, what: str) -> float:
    """A float from an environment variable, or an error naming the option."""
    text = os.environ.get(name, "")
    if not text:
        raise MeasurementError(f"{what} not given: pass it or set {name}")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name}={text!r} is not a number") from None


def print_figures(figures: Mapping[str, float], stream=None) -> None:
    """Print each figure as 'name = value'."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main_frame(
    prog: str,
    build: Callable[[], argparse.ArgumentParser],
    measure: Callable[[argparse.Namespace], Mapping[str, float]],
    argv: list[str] | None,
) -> int:
    """Parse, measure, then print: either every figure or one error line."""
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
