"""Settled gain of the LNA after a supply ramp from 0 V."""

from __future__ import annotations

import argparse
import os
from pathlib import Path

from . import envelope, rawdata
from .common import MeasurementError, main_frame, parser, run_dir
from .wake import PRE_SPAN, gain_failure, gate_failure, precharge_failure, small_signal_gain

FREQ = 5.5e9
TRAN, AC, OP = "startup_tran.dat", "startup_ac.dat", "startup_op.dat"
# the drift and precharge checks read the last 100 ns of the tone
TONE_MIN = 110e-9
START_MAX = 0.05


def measure(folder: str | Path, tone_start: float = 0.0, freq: float = FREQ) -> dict[str, float]:
    """Figures of the three start-up files in folder."""
    folder = Path(folder)
    tran = rawdata.read(folder / TRAN, require=("src", "out", "g", "vb", "supply", "pre"))
    if tran.scale_name != "time":
        raise MeasurementError(f"{tran.path}: scale is '{tran.scale_name}', not time")
    time = tran.scale
    if abs(time[0]) > 1e-15:
        raise MeasurementError(f"{tran.path}: data starts at {time[0]:.6g} s, not at 0")
    gain_ss = small_signal_gain(folder / AC, freq)
    op = rawdata.read_op(folder / OP, ("g", "vb"))

    # Tone length check
    t_end = float(time[-1])
    if t_end - tone_start < TONE_MIN:
        raise MeasurementError(
            f"tone check: {max(t_end - tone_start, 0) * 1e9:.3f} ns of data after the tone "
            f"starts at {tone_start * 1e9:.3f} ns, need {TONE_MIN * 1e9:.0f} ns"
        )

    # Start from zero
    starts = {name: float(tran.real(name)[0]) for name in ("vb", "g", "supply")}
    failures = [
        f"start check: {name} is {value * 1e3:.3f} mV at time 0, above {START_MAX * 1e3:.0f} mV"
        for name, value in starts.items()
        if value > START_MAX
    ]

    # Demodulate from the claimed tone start on, so that a tone starting later
    # than claimed fails instead of being averaged away.
    env = envelope.gain(time, tran.real("src"), tran.real("out"), freq, tone_start, t_end)
    final, drift = envelope.settled(env, t_end, "start-up")
    message = envelope.drift_failure(drift, "start-up")
    if message:
        failures.append(message)

    # Settled: at the AC gain, G at its operating point, PRE released
    g_end = envelope.dc_level(time, tran.real("g"), freq)
    vdd = float(tran.real("supply")[-1])
    checks = (gain_failure(final, gain_ss), gate_failure(g_end, op["g"]),
              precharge_failure(time, tran.real("pre"), t_end, PRE_SPAN, vdd))
    failures += [message for message in checks if message]

    if failures:
        raise MeasurementError("; ".join(failures))
    return {"gain_db": final, "vb_start_v": starts["vb"], "g_start_v": starts["g"],
            "gain_ss_db": gain_ss, "g_offset_mv": (g_end - op["g"]) * 1e3}


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.startup", "settled gain after a supply ramp from 0 V")
    result.add_argument("--tone-start", type=float, default=None, metavar="SECONDS",
                        help="time at which the tone starts (default: the ramp, SIGNOFF_RAMP_US)")
    result.add_argument("--freq", type=float, default=FREQ,
                        help="tone frequency in Hz (default 5.5e9)")
    return result


def _measure(args: argparse.Namespace) -> dict[str, float]:
    tone_start = args.tone_start
    if tone_start is None:
        # Tone starts at ramp end
        ramp = os.environ.get("SIGNOFF_RAMP_US")
        if ramp is None:
            raise MeasurementError("no --tone-start given and SIGNOFF_RAMP_US is not set")
        tone_start = float(ramp) / 1e6
    return measure(run_dir(args.dir), tone_start, args.freq)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.startup", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
