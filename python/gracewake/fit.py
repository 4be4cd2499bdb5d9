"""Parameters of the Verilog-A model from the transistors' block runs."""

from __future__ import annotations

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

from .common import FREQ_RTOL, MeasurementError

T0 = 290.0
RS = 50.0
# the linear fit takes the band's points at least GAP from f0
BAND = (5.0e9, 6.0e9)
GAP = 0.25e9
MIN_POINTS = 3
# the wake state reaches 1 dB below final after this many time constants
SETTLE_1DB = float(np.log(1 / (1 - 10 ** (-1 / 20))))


def s_to_y(s: np.ndarray, z0: float = RS) -> np.ndarray:
    """Y-parameters of 2x2 S-parameter matrices (one per frequency)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape} are not 2x2 matrices")
    unit = np.eye(2)
    return np.linalg.solve(unit + s, unit - s) / z0


def fit_points(freq: np.ndarray, f0: float) -> np.ndarray:
    """Grid points of the fit: in BAND and at least GAP from f0, enough on either side."""
    lower = (freq >= BAND[0] * (1 - FREQ_RTOL)) & (freq <= (f0 - GAP) * (1 + FREQ_RTOL))
    upper = (freq >= (f0 + GAP) * (1 - FREQ_RTOL)) & (freq <= BAND[1] * (1 + FREQ_RTOL))
    for side, mask in (("below", lower), ("above", upper)):
        if np.count_nonzero(mask) < MIN_POINTS:
            raise MeasurementError(f"two-port fit: {np.count_nonzero(mask)} grid points {side} "
                                   f"{f0:.9g} Hz, at least {MIN_POINTS} needed")
    return lower | upper


def at_f0(freq: np.ndarray, values: np.ndarray, f0: float) -> tuple[float, float]:
    """A + jB at f0 of an admittance G + jwC nearest values: A = G and B = w0 C."""
    x = freq / f0
    return float(np.mean(values.real)), float(np.sum(values.imag * x) / np.sum(x * x))


def series_branch(freq: np.ndarray, y: np.ndarray, f0: float) -> tuple[float, float, float]:
    """Series R, L and C whose admittance is nearest y."""
    z = 1 / y
    x = freq / f0
    (inductive, capacitive), *_ = np.linalg.lstsq(np.column_stack((x, -1 / x)), z.imag, rcond=None)
    resistance = float(np.mean(z.real))
    if resistance <= 0 or inductive <= 0 or capacitive <= 0:
        raise MeasurementError(f"series branch: R {resistance:.4g} ohm and reactances "
                               f"{inductive:.4g} and {-capacitive:.4g} ohm at f0 are not a "
                               "series resonance")
    w0 = 2 * np.pi * f0
    return resistance, float(inductive / w0), float(1 / (w0 * capacitive))


def tank(freq: np.ndarray, y: np.ndarray, f0: float) -> tuple[float, float, float]:
    """Parallel R, L and C whose admittance is nearest y."""
    x = freq / f0
    (capacitive, inductive), *_ = np.linalg.lstsq(np.column_stack((x, -1 / x)), y.imag, rcond=None)
    w0 = 2 * np.pi * f0
    return float(1 / np.mean(y.real)), float(1 / (w0 * inductive)), float(capacitive / w0)


def tank_y(freq: np.ndarray, r: float, l: float, c: float) -> np.ndarray:
    s = 2j * np.pi * freq
    return 1 / r + 1 / (s * l) + s * c


def core(freq: np.ndarray, z: np.ndarray, r_in: float, l_in: float, c_out: float) -> np.ndarray:
    """Admittance left once the input's series R and L and the output's C are taken off z."""
    s = 2j * np.pi * freq
    z = z.copy()
    z[:, 0, 0] -= r_in + s * l_in
    z[:, 1, 1] -= 1 / (s * c_out)
    return np.linalg.inv(z)


def model_y(freq: np.ndarray, params: dict[str, float], f0: float) -> np.ndarray:
    """Y-parameters of the model's equations.

    The core between the gate and the drain node has the admittance matrix
    [[jw c_in, yr], [gm, tank]]. The input's series R and L and the output's
    series C add to its impedance matrix.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    x = freq / f0
    p = params
    admittance = np.empty((freq.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = s * p["c_in"]
    admittance[:, 0, 1] = p["yr_re"] + 1j * p["yr_im"] * x
    admittance[:, 1, 0] = p["gm_re"] + 1j * p["gm_im"] * x
    admittance[:, 1, 1] = tank_y(freq, p["r_d"], p["l_d"], p["c_d"])
    z = np.linalg.inv(admittance)
    z[:, 0, 0] += p["r_in"] + s * p["l_in"]
    z[:, 1, 1] += 1 / (s * p["c_out"])
    return np.linalg.inv(z)


def two_port(freq: np.ndarray, s: np.ndarray, f0: float) -> dict[str, float]:
    """Linear parameters of one gain mode from its S-parameters away from f0.

    Only points at least GAP from f0 are used, so the model's response at f0
    is a prediction. The series R and L at the input and C at the output are
    chosen so that the core left between the gate and the drain has a pure
    capacitance at the gate and a parallel RLC tank at the drain. Series RLC
    fits of y11 and y22 give the start. The core's two transadmittances are
    then each a G + jwC fit of their own.
    """
    points = fit_points(freq, f0)
    freq, y = freq[points], s_to_y(s[points])
    z = np.linalg.inv(y)
    x = freq / f0
    start = np.array([*series_branch(freq, y[:, 0, 0], f0)[:2],
                      series_branch(freq, y[:, 1, 1], f0)[2]])

    def misfit(scale: np.ndarray) -> np.ndarray:
        left = core(freq, z, *(start * scale))
        gate = 1j * at_f0(freq, left[:, 0, 0], f0)[1] * x
        drain = tank_y(freq, *tank(freq, left[:, 1, 1], f0))
        error = np.concatenate((gate / left[:, 0, 0], drain / left[:, 1, 1])) - 1
        return np.concatenate((error.real, error.imag))

    r_in, l_in, c_out = start * least_squares(misfit, np.ones(3), x_scale="jac").x
    left = core(freq, z, r_in, l_in, c_out)
    gm_re, gm_im = at_f0(freq, left[:, 1, 0], f0)
    yr_re, yr_im = at_f0(freq, left[:, 0, 1], f0)
    r_d, l_d, c_d = tank(freq, left[:, 1, 1], f0)
    params = {
        "r_in": float(r_in), "l_in": float(l_in),
        "c_in": at_f0(freq, left[:, 0, 0], f0)[1] / (2 * np.pi * f0),
        "gm_re": gm_re, "gm_im": gm_im, "yr_re": yr_re, "yr_im": yr_im,
        "r_d": r_d, "l_d": l_d, "c_d": c_d, "c_out": float(c_out),
    }
    for name in ("r_in", "l_in", "c_in", "r_d", "l_d", "c_d", "c_out"):
        if not params[name] > 0:
            raise MeasurementError(f"two-port fit: {name} = {params[name]:.4g} is not positive")
    return params


def gate_amplitude(v_in: np.ndarray | float, params: dict[str, float], f0: float) -> np.ndarray:
    """Amplitude at the model's gate node for an amplitude v_in at RFIN, RFOUT in RS."""
    y = model_y(np.array([f0]), params, f0)[0]
    v_out = -y[1, 0] / (y[1, 1] + 1 / RS)
    current = y[0, 0] + y[0, 1] * v_out
    gate = 1 - current * (params["r_in"] + 2j * np.pi * f0 * params["l_in"])
    return np.abs(v_in) * abs(gate)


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
