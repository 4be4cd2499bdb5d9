"""Parameters of the Verilog-A model from the transistors' block runs."""

from __future__ import annotations

import numpy as np
from scipy.constants import k as BOLTZMANN

from .common import MeasurementError, index_of

T0 = 290.0
RS = 50.0
# the wake state reaches 1 dB below final after this many time constants
SETTLE_1DB = float(np.log(1 / (1 - 10 ** (-1 / 20))))


def s_to_y(s: np.ndarray, z0: float = RS) -> np.ndarray:
    """Y-parameters of 2x2 S-parameter matrices (one per frequency)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape} are not 2x2 matrices")
    unit = np.eye(2)
    return np.linalg.solve(unit + s, unit - s) / z0


def series_branch(freq: np.ndarray, y: np.ndarray, f0: float) -> tuple[float, float, float]:
    """Series R, L and C that match the admittance y at f0 and its reactance slope.

    The slope is taken from the grid points on either side of f0. A series LC
    branch has dX/dw = L + 1/(w^2 C), which must exceed |X|/w; a port that
    does not look like a series resonance near f0 cannot be fitted.
    """
    i = index_of(freq, f0, "series branch")
    if i == 0 or i == freq.size - 1:
        raise MeasurementError(f"series branch: no grid point on both sides of {f0:.9g} Hz")
    if np.any(y[i - 1:i + 2] == 0):
        raise MeasurementError("series branch: admittance is zero near f0")

    z = 1 / y[i - 1:i + 2]
    w = 2 * np.pi * freq[i - 1:i + 2]
    resistance, reactance = z[1].real, z[1].imag
    slope = (z[2].imag - z[0].imag) / (w[2] - w[0])
    if resistance <= 0:
        raise MeasurementError(f"series branch: resistance {resistance:.4g} ohm at "
                               f"{f0:.9g} Hz is not positive")
    if slope <= abs(reactance) / w[1]:
        raise MeasurementError(
            f"series branch: reactance slope {slope:.4g} H is below |X|/w = "
            f"{abs(reactance) / w[1]:.4g} H at {f0:.9g} Hz, not a series resonance")

    inductance = (reactance / w[1] + slope) / 2
    capacitance = 2 / (w[1] * (w[1] * slope - reactance))
    return float(resistance), float(inductance), float(capacitance)


def two_port(freq: np.ndarray, s: np.ndarray, f0: float) -> dict[str, float]:
    """Linear parameters of one gain mode from its S-parameters.

    The input and output are series RLC branches. The forward source is a
    voltage av times the voltage across the input capacitor, in series with the
    output branch, so y21 = av y22 y11 / (jw C_in). The output's resonance then
    shapes y21 across the band as it does in the circuit. The reverse source is
    y12 at f0.
    """
    y = s_to_y(s)
    i = index_of(freq, f0, "two-port")
    w0 = 2 * np.pi * f0
    r_in, l_in, c_in = series_branch(freq, y[:, 0, 0], f0)
    r_out, l_out, c_out = series_branch(freq, y[:, 1, 1], f0)
    av = y[i, 1, 0] * 1j * w0 * c_in / (y[i, 0, 0] * y[i, 1, 1])
    return {
        "r_in": r_in, "l_in": l_in, "c_in": c_in,
        "av_re": float(av.real), "av_im": float(av.imag),
        "y12_re": float(y[i, 0, 1].real), "y12_im": float(y[i, 0, 1].imag),
        "r_out": r_out, "l_out": l_out, "c_out": c_out,
    }


def gate_amplitude(v_in: np.ndarray | float, params: dict[str, float], f0: float) -> np.ndarray:
    """Amplitude across the fitted input capacitor for an amplitude v_in at RFIN."""
    w0 = 2 * np.pi * f0
    z = params["r_in"] + 1j * (w0 * params["l_in"] - 1 / (w0 * params["c_in"]))
    return np.abs(v_in) / abs(z) / (w0 * params["c_in"])


def cubic(amplitude: np.ndarray, gain: np.ndarray) -> tuple[float, float]:
    """Small-signal gain a1 and cubic coefficient a3/a1 from single-tone levels.

    For v + a3 v^3 a tone of amplitude A comes out at A (1 + 3/4 a3 A^2). We fit
    gain = g0 (1 + 3/4 a3 A^2 + b A^4) by least squares, so that the fifth order
    lands in b and a3 is the small-signal cubic term. Three levels or more.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if amplitude.shape != gain.shape or amplitude.ndim != 1:
        raise MeasurementError("cubic fit: amplitudes and gains differ in shape")
    if amplitude.size < 3:
        raise MeasurementError(f"cubic fit: {amplitude.size} levels, at least 3 needed")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))):
        raise MeasurementError("cubic fit: a level or gain is not finite")
    if np.any(amplitude <= 0) or np.any(gain <= 0):
        raise MeasurementError("cubic fit: levels and gains must be positive")
    if np.unique(amplitude).size != amplitude.size:
        raise MeasurementError("cubic fit: two levels are equal")

    square = amplitude**2
    design = np.column_stack((np.ones_like(square), square, square**2))
    (g0, slope, _), *_ = np.linalg.lstsq(design, gain, rcond=None)
    return float(g0), float(slope / g0 / 0.75)


def tone_phasor(time: np.ndarray, values: np.ndarray, freq: float,
                start: float, stop: float) -> complex:
    """Complex amplitude at freq over [start, stop) with a Hann window.

    The samples must be uniform. The window keeps the slow ringing of the
    bias network and the neutralisation branch out of the tone's bin.
    """
    mask = (time >= start - 1e-15) & (time < stop - 1e-15)
    if np.count_nonzero(mask) < 16:
        raise MeasurementError(f"tone window {start:.6g} to {stop:.6g} s holds too few samples")
    t = time[mask]
    steps = np.diff(t)
    if np.ptp(steps) > 1e-3 * steps.mean():
        raise MeasurementError("tone window: time steps are not uniform (linearize the run)")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (t - start) / (stop - start))
    return complex(2 * np.sum(values[mask] * window * np.exp(-2j * np.pi * freq * t))
                   / np.sum(window))


def line_amplitude(time: np.ndarray, values: np.ndarray, freq: float,
                   start: float, stop: float) -> float:
    """Amplitude at freq over a rectangular window of whole periods of every line."""
    mask = (time >= start - 1e-15) & (time < stop - 1e-15)
    t = time[mask]
    if t.size < 16:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s holds too few samples")
    cycles = freq * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasurementError(f"window of {stop - start:.6g} s is not a whole number of "
                               f"periods of {freq:.9g} Hz")
    return float(abs(2 * np.mean(values[mask] * np.exp(-2j * np.pi * freq * t))))


def iip3_dbm(p_in_dbm: float, fundamental: float, im3: float) -> float:
    """Input intercept from one tone's available power and the output amplitudes."""
    if fundamental <= 0 or im3 <= 0:
        raise MeasurementError("two-tone: a fundamental or third-order line is zero")
    return float(p_in_dbm + 10 * np.log10(fundamental / im3))


def noise_density(nf_db: float, t0: float = T0, rs: float = RS) -> float:
    """Input noise current (A^2/Hz) that gives nf_db from a source of rs at t0.

    A current at the input node is a source EMF of i Rs, so F = 1 + i^2 Rs / (4 k T0).
    """
    if not np.isfinite(nf_db) or nf_db < 0:
        raise MeasurementError(f"noise figure {nf_db} dB is not a positive number")
    return float((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * t0 / rs)


def time_constant(settle: float) -> float:
    """Time constant whose first-order wake state is 1 dB from final after settle."""
    if not np.isfinite(settle) or settle <= 0:
        raise MeasurementError(f"wake-up time {settle} s is not positive")
    return settle / SETTLE_1DB


def worst_error(transistor: dict[str, float], model: dict[str, float]) -> tuple[float, str]:
    """Largest |model - transistor| over the keys of both, with its key."""
    if not transistor or set(transistor) != set(model):
        raise MeasurementError(f"compare: keys {sorted(transistor)} and {sorted(model)} differ")
    errors = {key: abs(model[key] - transistor[key]) for key in transistor}
    key = max(errors, key=errors.get)
    return errors[key], key
