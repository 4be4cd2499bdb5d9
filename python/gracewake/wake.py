"""Wake-up of the LNA: transient with a -40 dBm tone, EN pulsed high.

Inputs in the run folder:

- ``wake_tran.dat``: scale ``time``; real ``src`` (source EMF), ``out`` (RFOUT
  across the 50 ohm load), ``en`` (enable pin), ``g`` (input gate node),
  ``pre`` (precharge pulse).
- ``wake_ac.dat``: AC points with complex ``src`` and ``out`` including the
  tone frequency; small-signal transducer gain 20 log10 |2 out/src|.
- ``wake_op.dat``: operating point with EN high, real ``g`` and ``pre``.

Each rising crossing of EN through vdd/2 opens a window that closes at the
next falling crossing or at the end of the data; a window must last at least
400 ns. The final gain of a window is the mean envelope gain over its last
20 ns; its wake time is the last time the envelope is more than 1 dB from the
final gain, less the window's start (0 if never).

Failed checks: envelope drift above 0.1 dB over any window's last 100 ns;
the last window's final gain more than 0.3 dB from the small-signal gain;
G at the end of the data (mean over the last 20 ns of whole tone cycles) more
than 2 mV from its operating point; PRE above 0.1 vdd in the last 100 ns.

Usage: python -m gracewake.wake [DIR] [--vdd V] [--freq F]
"""

from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from . import envelope, rawdata
from .common import (
    MeasurementError,
    db20,
    env_float,
    index_of,
    main_frame,
    parser,
    run_dir,
)

FREQ = 5.5e9
TRAN, AC, OP = "wake_tran.dat", "wake_ac.dat", "wake_op.dat"
WINDOW_MIN = 400e-9
SETTLE_DB = 1.0
SS_TOL_DB = 0.3
G_TOL = 2e-3
PRE_FRAC = 0.1
PRE_SPAN = 100e-9


def crossings(time: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times of the rising and of the falling crossings of level (interpolated)."""
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1]) + 1
    t0, t1, v0, v1 = time[change - 1], time[change], v[change - 1], v[change]
    t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change]
    return t[rising], t[~rising]


def windows(time: np.ndarray, en: np.ndarray, vdd: float) -> list[tuple[float, float]]:
    """(start, end) of each EN-high window."""
    rise, fall = crossings(time, en, 0.5 * vdd)
    if rise.size == 0:
        raise MeasurementError(f"en never rises through vdd/2 = {0.5 * vdd:.4g} V")
    out = []
    for n, start in enumerate(rise, start=1):
        later = fall[fall > start]
        end = float(later[0]) if later.size else float(time[-1])
        if end - start < WINDOW_MIN:
            raise MeasurementError(
                f"window {n} (EN high from {start * 1e9:.3f} ns) lasts "
                f"{(end - start) * 1e9:.3f} ns, shorter than {WINDOW_MIN * 1e9:.0f} ns"
            )
        out.append((float(start), end))
    return out


def wake_time(env: envelope.Envelope, start: float, final: float) -> float:
    """Last time the envelope is more than 1 dB from final, less start; 0 if never."""
    away = np.flatnonzero(np.abs(env.gain_db - final) > SETTLE_DB)
    return float(env.time[away[-1]] - start) if away.size else 0.0


def small_signal_gain(path: Path, freq: float) -> float:
    """Transducer gain 20 log10 |2 out/src| at freq from an AC file."""
    table = rawdata.read(path, require=("src", "out"))
    i = index_of(table.scale, freq, str(path))
    src = table.complex("src")[i]
    if src == 0:
        raise MeasurementError(f"{path}: src is zero at {freq:.9g} Hz")
    return float(db20(2 * table.complex("out")[i] / src))


def measure(folder: str | Path, vdd: float, freq: float = FREQ) -> dict[str, float]:
    """Read the three wake files in folder and return the figures by name."""
    if not vdd > 0:
        raise MeasurementError(f"vdd = {vdd} V is not positive")
    folder = Path(folder)
    tran = rawdata.read(folder / TRAN, require=("src", "out", "en", "g", "pre"))
    if tran.scale_name != "time":
        raise MeasurementError(f"{tran.path}: scale is '{tran.scale_name}', not time")
    gain_ss = small_signal_gain(folder / AC, freq)
    op = rawdata.read_op(folder / OP, ("g", "pre"))

    time = tran.scale
    src, out = tran.real("src"), tran.real("out")
    failures = []
    finals, wakes = [], []
    for n, (start, end) in enumerate(windows(time, tran.real("en"), vdd), start=1):
        env = envelope.gain(time, src, out, freq, start, end)
        final, drift = envelope.settled(env, end, f"window {n}")
        message = envelope.drift_failure(drift, f"window {n}")
        if message:
            failures.append(message)
        finals.append(final)
        wakes.append(wake_time(env, start, final))

    if abs(finals[-1] - gain_ss) > SS_TOL_DB:
        failures.append(
            f"small-signal check: last window's final gain {finals[-1]:.3f} dB is "
            f"{finals[-1] - gain_ss:+.3f} dB from the AC gain {gain_ss:.3f} dB "
            f"(limit {SS_TOL_DB} dB)"
        )
    g_end = envelope.dc_level(time, tran.real("g"), freq)
    if abs(g_end - op["g"]) > G_TOL:
        failures.append(
            f"gate check: g at the end {g_end * 1e3:.3f} mV is {(g_end - op['g']) * 1e3:+.3f} mV "
            f"from its operating point {op['g'] * 1e3:.3f} mV (limit {G_TOL * 1e3:.0f} mV)"
        )
    pre = tran.real("pre")[time >= time[-1] - PRE_SPAN]
    if pre.max() > PRE_FRAC * vdd:
        failures.append(
            f"precharge check: pre reaches {pre.max():.4g} V in the last "
            f"{PRE_SPAN * 1e9:.0f} ns, above {PRE_FRAC} vdd = {PRE_FRAC * vdd:.4g} V"
        )
    if failures:
        raise MeasurementError("; ".join(failures))

    figures = {"gain_db": min(finals), "wake_ns": max(wakes) * 1e9}
    for n, w in enumerate(wakes, start=1):
        figures[f"wake{n}_ns"] = w * 1e9
    figures["gain_ss_db"] = gain_ss
    return figures


def _parser() -> argparse.ArgumentParser:
    p = parser("gracewake.wake", "wake-up time and settled gain after EN rises")
    p.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    p.add_argument("--freq", type=float, default=FREQ, help="tone frequency in Hz (default 5.5e9)")
    return p


def _measure(args: argparse.Namespace) -> dict[str, float]:
    folder = run_dir(args.dir)
    vdd = args.vdd if args.vdd is not None else env_float("SIGNOFF_VDD", "--vdd")
    return measure(folder, vdd, args.freq)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.wake", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
