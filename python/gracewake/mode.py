"""Gain of the LNA in each mode and its settling after LG or LP switches."""

from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from . import envelope, rawdata
from .wake import precharge_failure
from .common import MeasurementError, crossings, env_float, main_frame, parser, run_dir

FREQ = 5.5e9
FILE = "mode_tran.dat"
LP_FILE = "mode_lp_tran.dat"
# An LG change settles within 2.5 ns at every corner, then the drift span follows
WINDOW_MIN = 30e-9
# The LP deck starts at the full-power operating point, so its first window
# only has to hold the drift span, while PRE runs for up to 82 ns after each LP
# edge (ss_hot).
LP_FIRST_MIN = 20e-9
LP_WINDOW_MIN = 110e-9
FINAL_SPAN = 10e-9
DRIFT_SPAN = 20e-9
SETTLE_DB = 1.0

# The gain starts to move when LG passes the switch threshold, which need not
# be vdd/2, so a window's envelope stops 1 ns before the next LG crossing.
GUARD = 1e-9


def edges(time: np.ndarray, lg: np.ndarray, vdd: float, name: str = "lg") -> tuple[float, float]:
    """Times of the single rise of the select pin and the single fall after it."""
    level = 0.5 * vdd
    if lg[0] >= level:
        raise MeasurementError(
            f"{name} starts at {lg[0]:.4g} V, not low (below vdd/2 = {level:.4g} V)"
        )

    rise, fall = crossings(time, lg, level)
    if rise.size != 1 or fall.size != 1:
        raise MeasurementError(
            f"{name} crosses vdd/2 = {level:.4g} V upward {rise.size} and downward "
            f"{fall.size} times, expected exactly once each"
        )
    return float(rise[0]), float(fall[0])


def _read(path: Path, column: str, precharge: bool = False):
    tran = rawdata.read(path, require=("src", "out", column) + ("pre",) * precharge)
    if tran.scale_name != "time":
        raise MeasurementError(f"{tran.path}: scale is '{tran.scale_name}', not time")
    return tran


def switched(
    time: np.ndarray,
    src: np.ndarray,
    out: np.ndarray,
    spans: dict[str, tuple[float, float]],
    minimum: list[float],
    freq: float,
    pre: np.ndarray | None = None,
    vdd: float = 0.0,
) -> tuple[list[float], list[float]]:
    """Settled gain and settling time of each of the three windows in spans.

    Where pre is given, PRE must also be released over each window's drift span.
    """
    for (what, (start, end)), shortest in zip(spans.items(), minimum):
        if end - start < shortest:
            raise MeasurementError(
                f"{what}: window from {start * 1e9:.3f} to {end * 1e9:.3f} ns lasts "
                f"{(end - start) * 1e9:.3f} ns, shorter than {shortest * 1e9:.0f} ns"
            )

    failures = []
    finals, settles = [], []
    for n, (what, (start, end)) in enumerate(spans.items()):
        if n < 2:
            end -= GUARD
        env = envelope.gain(time, src, out, freq, start, end)
        final, drift = envelope.settled(env, end, what, FINAL_SPAN, DRIFT_SPAN)
        message = envelope.drift_failure(drift, what, DRIFT_SPAN)
        if message:
            failures.append(message)
        if pre is not None:
            message = precharge_failure(time, pre, end, DRIFT_SPAN, vdd, f"{what}: ")
            if message:
                failures.append(message)
        finals.append(final)
        settles.append(envelope.settle_time(env, start, final, SETTLE_DB))

    if failures:
        raise MeasurementError("; ".join(failures))
    return finals, settles


def _windows(
    path: Path, pin: str, vdd: float, freq: float, labels: tuple[str, str, str],
    minimum: list[float], precharge: bool = False,
) -> tuple[list[float], list[float]]:
    """Settled gain and settling of the three windows around one rise and fall of pin."""
    if not vdd > 0:
        raise MeasurementError(f"vdd = {vdd} V is not positive")

    tran = _read(path, pin, precharge)
    time = tran.scale
    rise, fall = edges(time, tran.real(pin), vdd, pin)
    spans = dict(zip(labels, ((float(time[0]), rise), (rise, fall), (fall, float(time[-1])))))
    pre = tran.real("pre") if precharge else None
    return switched(time, tran.real("src"), tran.real("out"), spans, minimum, freq, pre, vdd)


def _figures(
    finals: list[float], settles: list[float], first: str, second: str, step: str
) -> dict[str, float]:
    """Printed figures of the three windows: first setting, second setting, first again."""
    return {
        f"gain_{first}_db": finals[0],
        f"gain_{second}_db": finals[1],
        step: finals[0] - finals[1],
        f"gain_{first}2_db": finals[2],
        f"settle_{second}_ns": settles[1] * 1e9,
        f"settle_{first}_ns": settles[2] * 1e9,
        "settle_ns": max(settles[1], settles[2]) * 1e9,
    }


def measure(folder: str | Path, vdd: float, freq: float = FREQ) -> dict[str, float]:
    """Figures of the mode_tran.dat in folder."""
    labels = ("high gain before the LG rise", "low gain", "high gain after the LG fall")
    finals, settles = _windows(Path(folder) / FILE, "lg", vdd, freq, labels, [WINDOW_MIN] * 3)
    return _figures(finals, settles, "hg", "lg", "mode_step_db")


def measure_lp(folder: str | Path, vdd: float, freq: float = FREQ) -> dict[str, float]:
    """Figures of the mode_lp_tran.dat in folder, where LP rises and falls in high gain."""
    labels = ("full power before the LP rise", "LP", "full power after the LP fall")
    finals, settles = _windows(Path(folder) / LP_FILE, "lp", vdd, freq, labels,
                               [LP_FIRST_MIN, LP_WINDOW_MIN, LP_WINDOW_MIN], precharge=True)
    return _figures(finals, settles, "fp", "lp", "lp_step_db")


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.mode", "gain in each mode and settling after LG or LP switches")
    result.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    result.add_argument("--freq", type=float, default=FREQ,
                        help="tone frequency in Hz (default 5.5e9)")
    result.add_argument("--lp", action="store_true",
                        help="read mode_lp_tran.dat, where LP switches in place of LG")
    return result


def _measure(args: argparse.Namespace) -> dict[str, float]:
    folder = run_dir(args.dir)
    vdd = args.vdd if args.vdd is not None else env_float("SIGNOFF_VDD", "--vdd")
    return (measure_lp if args.lp else measure)(folder, vdd, args.freq)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.mode", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
