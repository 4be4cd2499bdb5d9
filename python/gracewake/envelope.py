"""Tone envelope and transducer gain of transient waveforms."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .common import MeasurementError

POINTS_PER_CYCLE = 32
MIN_STEPS_PER_CYCLE = 10
FINAL_SPAN = 20e-9
DRIFT_SPAN = 100e-9
DRIFT_MAX_DB = 0.1


@dataclass(frozen=True)
class Envelope:
    """Envelope samples dated at the middle of each cycle, with the gain in dB."""

    time: np.ndarray
    src: np.ndarray
    out: np.ndarray
    gain_db: np.ndarray


def _grid(time: np.ndarray, freq: float, t_start: float, t_stop: float, ppc: int) -> np.ndarray:
    """Uniform grid of ppc points per tone cycle from t_start to t_stop."""
    if freq <= 0:
        raise MeasurementError(f"tone frequency {freq} Hz is not positive")
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasurementError(
            f"envelope span {t_start:.6g} to {t_stop:.6g} s is outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    step = 1.0 / (freq * ppc)
    count = int(np.floor((t_stop - t_start) / step * (1 + 1e-12))) + 1
    if count < ppc:
        raise MeasurementError(
            f"envelope span {t_stop - t_start:.6g} s is shorter than one tone cycle"
        )

    # Refuse data whose own time steps exceed a tenth of a tone cycle, because
    # linear interpolation between coarser steps distorts the tone amplitude.
    # A sample within a part in 1e9 of t_start counts as the start, so a start
    # time that is one rounding off the simulator's breakpoint is not judged
    # on the step before it.
    first = max(int(np.searchsorted(time, t_start * (1 + 1e-9), side="right")) - 1, 0)
    last = int(np.searchsorted(time, t_stop, side="left"))
    steps = np.diff(time[first:last + 1])
    limit = 1.0 / (freq * MIN_STEPS_PER_CYCLE)
    if steps.size and steps.max() > limit * (1 + 1e-9):
        worst = int(np.argmax(steps))
        raise MeasurementError(
            f"time step of {steps[worst] * 1e12:.1f} ps at {time[first + worst] * 1e9:.3f} ns "
            f"is coarser than a tenth of the tone period ({limit * 1e12:.1f} ps): lower the "
            "transient's maximum step"
        )

    return t_start + step * np.arange(count)


def amplitude(
    time: np.ndarray,
    values: np.ndarray,
    freq: float,
    t_start: float,
    t_stop: float,
    ppc: int = POINTS_PER_CYCLE,
) -> tuple[np.ndarray, np.ndarray]:
    """Tone amplitude over each whole cycle, with the time of each cycle's middle."""
    grid = _grid(time, freq, t_start, t_stop, ppc)
    samples = np.interp(grid, time, values)

    # I/Q demodulation with a sliding one-cycle average. The average over a
    # whole cycle of a uniform grid cancels DC and every harmonic, which a
    # shorter or uneven window would not.
    phase = 2 * np.pi * freq * grid
    middle, in_phase = _cycle_means(grid, samples * np.cos(phase), ppc)
    _, quadrature = _cycle_means(grid, samples * np.sin(phase), ppc)
    return middle, 2 * np.hypot(in_phase, quadrature)


def level(
    time: np.ndarray,
    values: np.ndarray,
    freq: float,
    t_start: float,
    t_stop: float,
    ppc: int = POINTS_PER_CYCLE,
) -> tuple[np.ndarray, np.ndarray]:
    """Mean over each whole tone cycle, with the time of each cycle's middle."""
    grid = _grid(time, freq, t_start, t_stop, ppc)
    return _cycle_means(grid, np.interp(grid, time, values), ppc)


def _cycle_means(grid: np.ndarray, series: np.ndarray, ppc: int) -> tuple[np.ndarray, np.ndarray]:
    """Sliding mean of series over one whole cycle of ppc grid points, with each window's middle."""
    sums = np.concatenate((np.zeros(1), np.cumsum(series)))
    means = (sums[ppc:] - sums[:-ppc]) / ppc
    return grid[: means.size] + 0.5 * (ppc - 1) * (grid[1] - grid[0]), means


def gain(
    time: np.ndarray,
    src: np.ndarray,
    out: np.ndarray,
    freq: float,
    t_start: float,
    t_stop: float,
    ppc: int = POINTS_PER_CYCLE,
) -> Envelope:
    """Transducer-gain envelope from t_start to t_stop."""
    middle, src_amplitude = amplitude(time, src, freq, t_start, t_stop, ppc)
    _, out_amplitude = amplitude(time, out, freq, t_start, t_stop, ppc)

    # Tone present on both nodes
    floor = 1e-3 * np.max(src_amplitude)
    if not np.all(src_amplitude > floor):
        t = middle[np.flatnonzero(~(src_amplitude > floor))[0]]
        raise MeasurementError(f"no tone on src at {t * 1e9:.3f} ns ({freq:.6g} Hz)")
    if np.any(out_amplitude == 0):
        t = middle[np.flatnonzero(out_amplitude == 0)[0]]
        raise MeasurementError(f"no tone on out at {t * 1e9:.3f} ns, gain has no value in dB")

    # Refer the gain to the source EMF (src) and not to RFIN, because the
    # transducer gain must include the input mismatch. A matched source
    # delivers half its EMF, hence the factor 2.
    gain_db = 20 * np.log10(2 * out_amplitude / src_amplitude)
    return Envelope(time=middle, src=src_amplitude, out=out_amplitude, gain_db=gain_db)


def settled(
    env: Envelope,
    t_end: float,
    what: str,
    final_span: float = FINAL_SPAN,
    drift_span: float = DRIFT_SPAN,
) -> tuple[float, float]:
    """Mean gain over final_span and its peak-to-peak drift over drift_span before t_end.

    The spans default to 20 ns and 100 ns.
    """
    last = env.time >= t_end - final_span
    tail = env.time >= t_end - drift_span
    if env.time[0] > t_end - max(final_span, drift_span) or not last.any():
        raise MeasurementError(
            f"{what}: envelope shorter than {max(final_span, drift_span) * 1e9:.0f} ns"
        )

    final = float(np.mean(env.gain_db[last]))
    drift = float(np.ptp(env.gain_db[tail]))
    return final, drift


def drift_failure(drift: float, what: str, span: float = DRIFT_SPAN) -> str | None:
    """Failure message for a drift above 0.1 dB over span, or None."""
    if drift > DRIFT_MAX_DB:
        return (
            f"drift check: {what}: gain moves {drift:.3f} dB over the last "
            f"{span * 1e9:.0f} ns (limit {DRIFT_MAX_DB} dB)"
        )
    return None


def settle_time(env: Envelope, start: float, final: float, limit_db: float) -> float:
    """Time from start to the last envelope sample more than limit_db from final, or 0."""
    away = np.flatnonzero(np.abs(env.gain_db - final) > limit_db)
    return float(env.time[away[-1]] - start) if away.size else 0.0


def dc_level(time: np.ndarray, values: np.ndarray, freq: float, span: float = FINAL_SPAN,
             ppc: int = POINTS_PER_CYCLE, end: float | None = None) -> float:
    """Mean of a bias node over span before end (default: the end of the data).

    We average over whole tone cycles so that the tone riding on the node
    cancels.
    """
    cycles = int(np.floor(span * freq * (1 + 1e-12)))
    if cycles < 1:
        raise MeasurementError(f"span {span} s holds no whole cycle of {freq} Hz")
    end = float(time[-1]) if end is None else end
    if end > time[-1]:
        raise MeasurementError(f"level at {end * 1e9:.3f} ns is past the data")

    # Last whole cycles
    count = cycles * ppc
    step = 1.0 / (freq * ppc)
    start = end - count * step
    if start < time[0]:
        raise MeasurementError(f"data shorter than {span * 1e9:.0f} ns")

    grid = start + step * np.arange(count)
    return float(np.mean(np.interp(grid, time, values)))
