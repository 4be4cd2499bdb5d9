"""Wake-up time, settled gain and gate peak of the LNA after EN rises."""

from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from . import envelope, rawdata
from .common import (
    MeasurementError,
    crossings,
    db20,
    env_float,
    index_of,
    main_frame,
    parser,
    run_dir,
)

FREQ = 5.5e9
TRAN, AC, OP = "wake_tran.dat", "wake_ac.dat", "wake_op.dat"
# A window must hold PRE's longest run (82 ns after EN, in LP at ss_hot) and
# the 100 ns that the drift and precharge checks read after it.
WINDOW_MIN = 190e-9
SETTLE_DB = 1.0
SS_TOL_DB = 0.3
G_TOL = 2e-3
PRE_FRAC = 0.1
PRE_SPAN = 100e-9
# G is read this long before a window's end, because EN's fall pulls it down at once.
G_GUARD = 1e-9


def gain_failure(final: float, gain_ss: float, whose: str = "") -> str | None:
    """Message when a settled gain is more than SS_TOL_DB from the AC gain, else None."""
    if abs(final - gain_ss) <= SS_TOL_DB:
        return None
    return (f"small-signal check: {whose}final gain {final:.3f} dB is {final - gain_ss:+.3f} dB "
            f"from the AC gain {gain_ss:.3f} dB (limit {SS_TOL_DB} dB)")


def gate_failure(g_end: float, g_op: float, at: str = "") -> str | None:
    """Message when G is more than G_TOL from its operating point, else None."""
    if abs(g_end - g_op) <= G_TOL:
        return None
    return (f"gate check: g at the end{at} {g_end * 1e3:.3f} mV is {(g_end - g_op) * 1e3:+.3f} mV "
            f"from its operating point {g_op * 1e3:.3f} mV (limit {G_TOL * 1e3:.0f} mV)")


def precharge_failure(time: np.ndarray, pre: np.ndarray, end: float, span: float, vdd: float,
                      label: str = "") -> str | None:
    """Message when PRE exceeds PRE_FRAC of vdd over span before end, else None."""
    tail = pre[(time >= end - span) & (time <= end)]
    if tail.size == 0:
        raise MeasurementError(f"precharge check: {label}no samples in the last {span * 1e9:.0f} ns")
    if tail.max() <= PRE_FRAC * vdd:
        return None
    return (f"precharge check: {label}pre reaches {tail.max():.4g} V in the last "
            f"{span * 1e9:.0f} ns, above {PRE_FRAC} vdd = {PRE_FRAC * vdd:.4g} V")


def windows(
    time: np.ndarray, en: np.ndarray, vdd: float, window_min: float = WINDOW_MIN
) -> list[tuple[float, float]]:
    """Start and end of each EN-high window.

    A window opens where EN rises through vdd/2 and closes at the next falling
    crossing or at the end of the data. Every window must last at least
    window_min (190 ns by default).
    """
    rise, fall = crossings(time, en, 0.5 * vdd)
    if rise.size == 0:
        raise MeasurementError(f"en never rises through vdd/2 = {0.5 * vdd:.4g} V")

    result = []
    for n, start in enumerate(rise, start=1):
        later = fall[fall > start]
        end = float(later[0]) if later.size else float(time[-1])
        if end - start < window_min:
            raise MeasurementError(
                f"window {n} (EN high from {start * 1e9:.3f} ns) lasts "
                f"{(end - start) * 1e9:.3f} ns, shorter than {window_min * 1e9:.0f} ns"
            )
        result.append((float(start), end))
    return result


def wake_time(env: envelope.Envelope, start: float, final: float) -> float:
    """Time from start to the last envelope sample more than 1 dB from final, or 0."""
    return envelope.settle_time(env, start, final, SETTLE_DB)


def g_peak(time: np.ndarray, g: np.ndarray, freq: float, start: float, end: float) -> float:
    """Highest level of g from start to end less its settled level at end, in V.

    The level is g averaged over each tone cycle, so the tone riding on the gate
    does not count as overshoot.
    """
    middle, means = envelope.level(time, g, freq, start, end)
    last = middle >= end - envelope.FINAL_SPAN
    if middle[0] > end - envelope.FINAL_SPAN or not last.any():
        raise MeasurementError(
            f"g from {start * 1e9:.3f} ns: shorter than {envelope.FINAL_SPAN * 1e9:.0f} ns"
        )
    return float(means.max() - means[last].mean())


def small_signal_gain(path: Path, freq: float) -> float:
    """Transducer gain at freq from an AC file, referred to the source EMF."""
    table = rawdata.read(path, require=("src", "out"))
    i = index_of(table.scale, freq, str(path))
    src = table.complex("src")[i]
    if src == 0:
        raise MeasurementError(f"{path}: src is zero at {freq:.9g} Hz")
    return float(db20(2 * table.complex("out")[i] / src))


def measure(
    folder: str | Path, vdd: float, freq: float = FREQ, window_min: float = WINDOW_MIN
) -> dict[str, float]:
    """Figures of the three wake files in folder."""
    if not vdd > 0:
        raise MeasurementError(f"vdd = {vdd} V is not positive")
    if window_min < PRE_SPAN:
        raise MeasurementError(
            f"window of {window_min * 1e9:.0f} ns is shorter than the {PRE_SPAN * 1e9:.0f} ns "
            "of the precharge check"
        )

    # Read the inputs
    folder = Path(folder)
    tran = rawdata.read(folder / TRAN, require=("src", "out", "en", "g", "pre"))
    if tran.scale_name != "time":
        raise MeasurementError(f"{tran.path}: scale is '{tran.scale_name}', not time")
    gain_ss = small_signal_gain(folder / AC, freq)
    op = rawdata.read_op(folder / OP, ("g", "pre"))

    # Each window settled: flat, at the AC gain, G at its operating point, PRE released
    time = tran.scale
    src, out, g, pre = tran.real("src"), tran.real("out"), tran.real("g"), tran.real("pre")
    failures = []
    finals, wakes, peaks = [], [], []
    for n, (start, end) in enumerate(windows(time, tran.real("en"), vdd, window_min), start=1):
        env = envelope.gain(time, src, out, freq, start, end)
        final, drift = envelope.settled(env, end, f"window {n}")
        message = envelope.drift_failure(drift, f"window {n}")
        if message:
            failures.append(message)
        g_end = envelope.dc_level(time, g, freq, end=end - G_GUARD)
        checks = (gain_failure(final, gain_ss, f"window {n}'s "),
                  gate_failure(g_end, op["g"], f" of window {n}"),
                  precharge_failure(time, pre, end, PRE_SPAN, vdd, f"window {n}: "))
        failures += [message for message in checks if message]
        finals.append(final)
        wakes.append(wake_time(env, start, final))
        peaks.append(g_peak(time, g, freq, start, end))

    if failures:
        raise MeasurementError("; ".join(failures))

    # Worst case, then each window
    figures = {"gain_db": min(finals), "wake_ns": max(wakes) * 1e9}
    for n, wake in enumerate(wakes, start=1):
        figures[f"wake{n}_ns"] = wake * 1e9
    figures["gain_ss_db"] = gain_ss

    # Gate peak after the long power-down, then the worst after a short one
    figures["g_peak_mv"] = peaks[0] * 1e3
    if len(peaks) > 1:
        figures["g_peak_short_mv"] = max(peaks[1:]) * 1e3
    return figures


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.wake", "wake-up time, settled gain and gate peak after EN rises")
    result.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    result.add_argument("--freq", type=float, default=FREQ,
                        help="tone frequency in Hz (default 5.5e9)")
    result.add_argument("--window-ns", type=float, default=WINDOW_MIN * 1e9,
                        help="shortest EN-high window in ns (default 190)")
    return result


def _measure(args: argparse.Namespace) -> dict[str, float]:
    folder = run_dir(args.dir)
    vdd = args.vdd if args.vdd is not None else env_float("SIGNOFF_VDD", "--vdd")
    return measure(folder, vdd, args.freq, args.window_ns * 1e-9)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.wake", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
