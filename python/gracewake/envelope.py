"""Tone envelope of transient waveforms by I/Q demodulation over whole cycles.

Each waveform is resampled onto a uniform grid of ``POINTS_PER_CYCLE`` points
per tone cycle, multiplied by cos and sin of the tone, and averaged over one
cycle, sliding by one grid point. The average of one whole cycle on a uniform
grid removes DC and the harmonics, so the amplitude is 2 sqrt(I^2 + Q^2).
Each envelope sample is dated at the middle of its cycle.

The transducer gain is 20 log10(2 |OUT| / |SRC|): SRC is the open-circuit
EMF of the 50 ohm source, OUT the voltage across the 50 ohm load.

The simulator's time steps over the analysed span must be at most a tenth of
a tone cycle; coarser data is refused rather than demodulated.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .common import MeasurementError

POINTS_PER_CYCLE = 32
# The simulator's own steps must resolve the tone: at most a tenth of a cycle.
MIN_STEPS_PER_CYCLE = 10
FINAL_SPAN = 20e-9
DRIFT_SPAN = 100e-9
DRIFT_MAX_DB = 0.1


@dataclass(frozen=True)
class Envelope:
    """Envelope samples: time (middle of each cycle), amplitudes, gain in dB."""

    time: np.ndarray
    src: np.ndarray
    out: np.ndarray
    gain_db: np.ndarray


def _grid(time: np.ndarray, freq: float, t_start: float, t_stop: float, ppc: int) -> np.ndarray:
    if freq <= 0:
        raise MeasurementError(f"tone frequency {freq} Hz is not positive")
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasurementError(
            f"envelope span {t_start:.6g} to {t_stop:.6g} s is outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    dt = 1.0 / (freq * ppc)
    n = int(np.floor((t_stop - t_start) / dt * (1 + 1e-12))) + 1
    if n < ppc:
        raise MeasurementError(
            f"envelope span {t_stop - t_start:.6g} s is shorter than one tone cycle"
        )
    first = max(int(np.searchsorted(time, t_start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, t_stop, side="left"))
    steps = np.diff(time[first:last + 1])
    limit = 1.0 / (freq * MIN_STEPS_PER_CYCLE)
    if steps.size and steps.max() > limit * (1 + 1e-9):
        k = int(np.argmax(steps))
        raise MeasurementError(
            f"time step of {steps[k] * 1e12:.1f} ps at {time[first + k] * 1e9:.3f} ns is coarser "
            f"than a tenth of the tone period ({limit * 1e12:.1f} ps): lower the transient's "
            "maximum step"
        )
    return t_start + dt * np.arange(n)


def amplitude(
    time: np.ndarray,
    values: np.ndarray,
    freq: float,
    t_start: float,
    t_stop: float,
    ppc: int = POINTS_PER_CYCLE,
) -> tuple[np.ndarray, np.ndarray]:
    """Tone amplitude over each whole cycle from t_start to t_stop.

    Returns (time of the middle of each cycle, amplitude)."""
    grid = _grid(time, freq, t_start, t_stop, ppc)
    x = np.interp(grid, time, values)
    phase = 2 * np.pi * freq * grid
    zero = np.zeros(1)
    ci = np.concatenate((zero, np.cumsum(x * np.cos(phase))))
    cq = np.concatenate((zero, np.cumsum(x * np.sin(phase))))
    i = (ci[ppc:] - ci[:-ppc]) / ppc
    q = (cq[ppc:] - cq[:-ppc]) / ppc
    mid = grid[: i.size] + 0.5 * (ppc - 1) * (grid[1] - grid[0])
    return mid, 2 * np.hypot(i, q)


def gain(
    time: np.ndarray,
    src: np.ndarray,
    out: np.ndarray,
    freq: float,
    t_start: float,
    t_stop: float,
    ppc: int = POINTS_PER_CYCLE,
) -> Envelope:
    """Transducer-gain envelope 20 log10(2|OUT|/|SRC|) from t_start to t_stop."""
    mid, a_src = amplitude(time, src, freq, t_start, t_stop, ppc)
    _, a_out = amplitude(time, out, freq, t_start, t_stop, ppc)
    floor = 1e-3 * np.max(a_src)
    if not np.all(a_src > floor):
        t = mid[np.flatnonzero(~(a_src > floor))[0]]
        raise MeasurementError(f"no tone on src at {t * 1e9:.3f} ns ({freq:.6g} Hz)")
    if np.any(a_out == 0):
        t = mid[np.flatnonzero(a_out == 0)[0]]
        raise MeasurementError(f"no tone on out at {t * 1e9:.3f} ns, gain has no value in dB")
    return Envelope(time=mid, src=a_src, out=a_out, gain_db=20 * np.log10(2 * a_out / a_src))


def settled(env: Envelope, t_end: float, what: str) -> tuple[float, float]:
    """Final gain (mean over the last 20 ns before t_end) and drift (max - min
    over the last 100 ns before t_end)."""
    last = env.time >= t_end - FINAL_SPAN
    tail = env.time >= t_end - DRIFT_SPAN
    if env.time[0] > t_end - DRIFT_SPAN or not last.any():
        raise MeasurementError(f"{what}: envelope shorter than {DRIFT_SPAN * 1e9:.0f} ns")
    final = float(np.mean(env.gain_db[last]))
    drift = float(np.ptp(env.gain_db[tail]))
    return final, drift


def drift_failure(drift: float, what: str) -> str | None:
    """The failure message of a drift above 0.1 dB, else None."""
    if drift > DRIFT_MAX_DB:
        return (
            f"drift check: {what}: gain moves {drift:.3f} dB over the last "
            f"{DRIFT_SPAN * 1e9:.0f} ns (limit {DRIFT_MAX_DB} dB)"
        )
    return None


def dc_level(time: np.ndarray, values: np.ndarray, freq: float, span: float = FINAL_SPAN,
             ppc: int = POINTS_PER_CYCLE) -> float:
    """Mean over the whole tone cycles in the last ``span`` of the data, so the
    tone riding on a bias node cancels."""
    cycles = int(np.floor(span * freq * (1 + 1e-12)))
    if cycles < 1:
        raise MeasurementError(f"span {span} s holds no whole cycle of {freq} Hz")
    n = cycles * ppc
    dt = 1.0 / (freq * ppc)
    start = time[-1] - n * dt
    if start < time[0]:
        raise MeasurementError(f"data shorter than {span * 1e9:.0f} ns")
    grid = start + dt * np.arange(n)
    return float(np.mean(np.interp(grid, time, values)))
