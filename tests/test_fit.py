"""Model fit against two-ports, tones and noise with known answers."""

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from gracewake import MeasurementError, fit

F0 = 5.5e9
FREQ = np.arange(5.0e9, 6.0e9 + 1, 50e6)
KNOWN = {
    "r_in": 42.0, "l_in": 3.7e-9, "c_in": 0.22e-12,
    "gm_re": 0.03, "gm_im": -0.014, "yr_re": 2.4e-5, "yr_im": -2.1e-5,
    "r_d": 390.0, "l_d": 2.5e-9, "c_d": 0.12e-12, "c_out": 0.26e-12,
}


def model_y(freq, params):
    return fit.model_y(freq, params, F0)


def y_to_s(y, z0=50.0):
    unit = np.eye(2)
    return np.linalg.solve(unit + z0 * y, unit - z0 * y)


# Linear two-port

def test_s_to_y_round_trip():
    y = model_y(FREQ, KNOWN)
    assert np.allclose(fit.s_to_y(y_to_s(y)), y, rtol=1e-12, atol=1e-15)


def test_model_y_by_hand():
    # With yr = 0 the two-port is unilateral and y21 is gm times the gate's
    # share of the input voltage times the drain tank's share of the output current.
    params = dict(KNOWN, yr_re=0.0, yr_im=0.0)
    w = 2 * np.pi * F0
    series = params["r_in"] + 1j * w * params["l_in"]
    gate = 1 / (1j * w * params["c_in"])
    drain = 1 / (1 / params["r_d"] + 1 / (1j * w * params["l_d"]) + 1j * w * params["c_d"])
    output = drain + 1 / (1j * w * params["c_out"])
    gm = params["gm_re"] + 1j * params["gm_im"]
    y = model_y(np.array([F0]), params)[0]
    assert y[0, 0] == pytest.approx(1 / (series + gate), rel=1e-12)
    assert y[1, 1] == pytest.approx(1 / output, rel=1e-12)
    assert y[1, 0] == pytest.approx(gm * gate / (series + gate) * drain / output, rel=1e-12)
    assert abs(y[0, 1]) < 1e-15


def test_known_two_port():
    params = fit.two_port(FREQ, y_to_s(model_y(FREQ, KNOWN)), F0)
    assert list(params) == list(KNOWN)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name


def test_points_near_f0_unused():
    # Whatever the two-port does within 0.25 GHz of f0, the fit is the same.
    y = model_y(FREQ, KNOWN)
    near = np.abs(FREQ - F0) < 0.25e9 - 1
    y[near] *= 1.5 + 0.5j
    params = fit.two_port(FREQ, y_to_s(y), F0)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name


def test_not_a_series_resonance():
    # A shunt capacitor has a reactance that falls with frequency.
    y = model_y(FREQ, KNOWN)
    y[:, 0, 0] = 0.02 + 1j * 2 * np.pi * FREQ * 0.3e-12
    with pytest.raises(MeasurementError, match="not a series resonance"):
        fit.two_port(FREQ, y_to_s(y), F0)


def test_too_few_points_on_a_side():
    s = y_to_s(model_y(FREQ, KNOWN))
    with pytest.raises(MeasurementError, match="0 grid points above"):
        fit.two_port(FREQ, s, 6.0e9)
    coarse = np.array([5.0e9, 5.25e9, 5.75e9, 5.9e9, 6.0e9])
    with pytest.raises(MeasurementError, match="2 grid points below"):
        fit.two_port(coarse, y_to_s(model_y(coarse, KNOWN)), F0)


def test_garbled_s():
    with pytest.raises(MeasurementError, match="not 2x2"):
        fit.s_to_y(np.zeros((3, 2, 3)))


# Cubic term

def single_tone(amplitude, a3, fifth=0.0, g0=6.5):
    return g0 * (1 + 0.75 * a3 * amplitude**2 + fifth * amplitude**4)


@pytest.mark.parametrize("a3", [-3.7, -7.4, 3.7])
def test_known_cubic(a3):
    amplitude = np.array([0.05, 0.1, 0.2, 0.4])
    g0, found = fit.cubic(amplitude, single_tone(amplitude, a3))
    assert g0 == pytest.approx(6.5, rel=1e-9)
    assert found == pytest.approx(a3, rel=1e-6)


def test_cubic_with_fifth_order():
    amplitude = np.array([0.05, 0.1, 0.2, 0.4])
    _, found = fit.cubic(amplitude, single_tone(amplitude, -3.7, fifth=-4.0))
    assert found == pytest.approx(-3.7, rel=1e-6)


def test_cubic_levels_in_any_order():
    amplitude = np.array([0.4, 0.05, 0.2, 0.1])
    _, found = fit.cubic(amplitude, single_tone(amplitude, -3.7))
    assert found == pytest.approx(-3.7, rel=1e-6)


@pytest.mark.parametrize("amplitude, gain, match", [
    ([0.1, 0.2], [6.0, 5.9], "at least 3"),
    ([0.1, 0.2, 0.4], [6.0, np.nan, 5.8], "not finite"),
    ([0.1, 0.2, 0.2], [6.0, 5.9, 5.8], "equal"),
    ([0.1, 0.2, 0.4], [6.0, 5.9], "shape"),
    ([0.1, -0.2, 0.4], [6.0, 5.9, 5.8], "positive"),
])
def test_cubic_bad_input(amplitude, gain, match):
    with pytest.raises(MeasurementError, match=match):
        fit.cubic(np.array(amplitude), np.array(gain))


def test_gate_amplitude():
    # Unilateral and with the input branch at resonance, the gate sees Q times the input.
    params = dict(KNOWN, yr_re=0.0, yr_im=0.0, l_in=1 / ((2 * np.pi * F0) ** 2 * KNOWN["c_in"]))
    q = 1 / (2 * np.pi * F0 * KNOWN["c_in"] * KNOWN["r_in"])
    assert fit.gate_amplitude(0.01, params, F0) == pytest.approx(0.01 * q, rel=1e-12)


# Tones

def test_tone_phasor_with_ringing():
    t = np.arange(0, 16 / F0, 1 / (F0 * 40))
    x = 0.3 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.05 * np.cos(2 * np.pi * 2.2e9 * t) + 0.6
    phasor = fit.tone_phasor(t, x, F0, 8 / F0, 16 / F0)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=3e-3)


def test_tone_phasor_uneven_steps():
    t = np.sort(np.random.default_rng(1).uniform(0, 3e-9, 2000))
    with pytest.raises(MeasurementError, match="not uniform"):
        fit.tone_phasor(t, np.cos(2 * np.pi * F0 * t), F0, 1e-9, 3e-9)


def two_tone_output(c3, amplitude, f1=5.49e9, f2=5.51e9, skew=0.0):
    t = np.arange(0, 100e-9, 100e-9 / 40000)
    v = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    out = v + c3 * v**3
    # an extra line on one side only
    out += skew * np.cos(2 * np.pi * (2 * f2 - f1) * t)
    return t, out


def test_known_intercept():
    # v + c3 v^3 meets its third-order line at A^2 = 4 / (3 |c3|).
    c3, amplitude = -7.0, 0.002
    t, out = two_tone_output(c3, amplitude)
    fundamental = fit.line_amplitude(t, out, 5.49e9, 0, 100e-9)
    im3 = fit.line_amplitude(t, out, 5.47e9, 0, 100e-9)
    assert im3 == pytest.approx(0.75 * abs(c3) * amplitude**3, rel=1e-6)
    p_in = 10 * np.log10(amplitude**2 / 2 / 50 / 1e-3)
    expected = 10 * np.log10(4 / (3 * abs(c3)) / 2 / 50 / 1e-3)
    assert fit.iip3_dbm(p_in, fundamental, im3) == pytest.approx(expected, abs=0.01)


def test_line_window_not_whole_periods():
    t, out = two_tone_output(-7.0, 0.002)
    with pytest.raises(MeasurementError, match="whole number"):
        fit.line_amplitude(t, out, 5.49e9, 0, 99.9e-9)


def test_intercept_of_a_missing_line():
    with pytest.raises(MeasurementError, match="zero"):
        fit.iip3_dbm(-30, 0.01, 0.0)


# Noise and wake-up

def test_noise_density():
    # F = 2 needs a current of 4 k T0 / Rs.
    assert fit.noise_density(10 * np.log10(2)) == pytest.approx(4 * BOLTZMANN * 290 / 50,
                                                                rel=1e-12)
    assert fit.noise_density(0.0) == 0.0
    with pytest.raises(MeasurementError):
        fit.noise_density(float("nan"))
    with pytest.raises(MeasurementError):
        fit.noise_density(-0.5)


def test_time_constant():
    tau = fit.time_constant(44e-9)
    assert 20 * np.log10(1 - np.exp(-44e-9 / tau)) == pytest.approx(-1.0, abs=1e-12)
    with pytest.raises(MeasurementError):
        fit.time_constant(0.0)


# Worst of the modes

def test_worst_error_both_orders():
    transistor = {"hg": 16.0, "lg": 4.0}
    assert fit.worst_error(transistor, {"hg": 16.2, "lg": 4.5}) == (pytest.approx(0.5), "lg")
    assert fit.worst_error(transistor, {"hg": 15.5, "lg": 4.2}) == (pytest.approx(0.5), "hg")


def test_worst_error_four_settings():
    transistor = {"hg": 16.0, "lg": 4.0, "hg_lp": 14.0, "lg_lp": 2.0}
    model = {"hg": 16.1, "lg": 4.1, "hg_lp": 14.1, "lg_lp": 2.6}
    assert fit.worst_error(transistor, model) == (pytest.approx(0.6), "lg_lp")
    model.update(lg_lp=2.0, hg_lp=13.3)
    assert fit.worst_error(transistor, model) == (pytest.approx(0.7), "hg_lp")


def test_worst_error_keys_differ():
    with pytest.raises(MeasurementError, match="differ"):
        fit.worst_error({"hg": 16.0, "lg": 4.0}, {"hg": 16.0})
    with pytest.raises(MeasurementError, match="differ"):
        fit.worst_error({"hg": 16.0, "lg": 4.0, "hg_lp": 14.0, "lg_lp": 2.0},
                        {"hg": 16.0, "lg": 4.0})
    with pytest.raises(MeasurementError, match="differ"):
        fit.worst_error({}, {})
