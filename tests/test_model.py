"""The compiled Verilog-A model against its own equations, and the model bench's inputs."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata
from gracewake import MeasurementError, fit, model, sparam
from test_fit import F0, KNOWN, model_y, y_to_s

ROOT = Path(__file__).resolve().parent.parent
LOW = dict(KNOWN, av_re=0.7, av_im=0.9, y12_re=2e-5, y12_im=-5e-5, r_in=45.0)
MODE_PARAMS = {"a3": -3.7, "noise_in": fit.noise_density(2.0), "tau": 20e-9,
               "idd_on": 8.4e-3, "idd_off": 1.6e-8, "r_ref": 6.8e3}
LOW_MODE = dict(MODE_PARAMS, a3=-0.7, noise_in=fit.noise_density(5.5))


@pytest.fixture(scope="session")
def osdi(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("osdi") / "gracewake_lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/gracewake_lna.va"), "-o", str(path)],
                   check=True, capture_output=True, timeout=120)
    return path


@pytest.fixture(scope="session")
def card(tmp_path_factory) -> tuple[Path, Path]:
    folder = tmp_path_factory.mktemp("card")
    params = {"hg": dict(KNOWN, **MODE_PARAMS), "lg": dict(LOW, **LOW_MODE)}
    path = folder / "model.spice"
    path.write_text(model.model_card("test", params, F0))
    header = folder / "header.spice"
    # kit MOS models for the bench reference's mirror
    header.write_text(".temp 27\n.param vdd=1.2\n.lib cornerMOSlv.lib mos_tt\n")
    return path, header


def run_model(name: str, folder: Path, card, osdi) -> Path:
    path, header = card
    model.simulate(folder, model.compose(model.DECKS[name], name, str(header), [str(path)]),
                   osdi=osdi, timeout=300)
    return folder


# The compiled model

def test_model_s_parameters(tmp_path, card, osdi):
    # The model in the S-parameter bench gives its equations' two-port at every frequency.
    folder = run_model("sparam", tmp_path, card, osdi)
    for files, params in ((sparam.FILES, KNOWN), (sparam.LG_FILES, LOW)):
        sp = sparam.read_sparams(folder, files)
        band = (sp.freq >= 5e9) & (sp.freq <= 6e9)
        expected = y_to_s(model_y(sp.freq[band], params))
        assert np.allclose(sp.s[band], expected, rtol=1e-5, atol=1e-7)


def test_model_refit(tmp_path, card, osdi):
    # A fit of the model's own S-parameters returns the card's values.
    sp = sparam.read_sparams(run_model("sparam", tmp_path, card, osdi), sparam.FILES)
    params = fit.two_port(sp.freq, sp.s, F0)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=2e-3), name


def test_model_noise_figure(tmp_path, card, osdi):
    folder = run_model("noise", tmp_path, card, osdi)
    assert model.nf_at(folder, F0) == {"hg": pytest.approx(2.0, abs=1e-3),
                                       "lg": pytest.approx(5.5, abs=1e-3)}


def gate_and_output(freq, params):
    """Input-capacitor amplitude per volt of EMF, and output volts per volt of drive.

    The drive is a source av in series with the output branch, which pushes a
    current av y22 into the port. The gate amplitude already holds the return
    through y12. A drive made at the output returns through y12 too, so it sees
    the output admittance of the terminated two-port.
    """
    y = model_y(np.array([freq]), params)[0]
    load = y[1, 1] + 1 / 50
    v_in = 1 / (1 + 50 * (y[0, 0] - y[0, 1] * y[1, 0] / load))
    w = 2 * np.pi * freq
    gate = abs(v_in * y[0, 0] / (1j * w * params["c_in"]))
    current = (params["av_re"] + 1j * params["av_im"] * freq / F0) * y[1, 1]
    return gate, abs(current / load), abs(current / (load - y[0, 1] * y[1, 0] / (y[0, 0] + 1 / 50)))


def test_model_intercept(tmp_path, card, osdi):
    # Each third-order line is 3/4 |a3| A1^2 A2 at the input capacitor, carried to
    # the output at its own frequency, against the fundamental's line. The
    # fundamental's own compression (9/4 a3 A^2, 0.05 dB) stays in the tolerance.
    folder = run_model("twotone", tmp_path, card, osdi)
    found = model.two_tone(folder)
    values = model.deck_params(model.DECKS["twotone"])
    f1, f2, level = values["f1"], values["f2"], values["level"]
    p_in = 10 * np.log10(level**2 / (8 * 50) / 1e-3)
    for mode, params, a3 in (("hg", KNOWN, -3.7), ("lg", LOW, -0.7)):
        sides = []
        for near, far in ((f1, f2), (f2, f1)):
            gate_near, out_near, _ = gate_and_output(near, params)
            gate_far, _, _ = gate_and_output(far, params)
            _, _, out_im3 = gate_and_output(2 * near - far, params)
            fundamental = out_near * gate_near * level
            im3 = out_im3 * 0.75 * abs(a3) * (gate_near * level) ** 2 * gate_far * level
            sides.append(fit.iip3_dbm(p_in, fundamental, im3))
        assert found[mode] == pytest.approx(min(sides), abs=0.05), mode


# Bench inputs

def test_deck_params():
    values = model.deck_params(model.DECKS["tone"])
    assert values["f0"] == 5.5e9
    assert [values[f"level{n}"] for n in range(1, 5)] == [0.01, 0.02, 0.04, 0.08]
    assert "tstop" not in values


def test_garbled_deck_param(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.param f0=5.5g\n")
    with pytest.raises(MeasurementError, match="not a plain number"):
        model.deck_params(deck)


def test_compose_needs_the_top_include(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("* bare\nr1 a 0 50\n.end\n")
    with pytest.raises(MeasurementError, match="no '.include netlist"):
        model.compose(deck, "bare", "header.spice", ["cells.spice"])


def test_missing_tone_file(tmp_path):
    params = {"hg": KNOWN, "lg": LOW}
    with pytest.raises(MeasurementError):
        model.gate_gain(tmp_path, params)


def test_wake_without_enable(tmp_path):
    t = np.arange(0, 100e-9, 10e-12)
    flat = np.zeros_like(t)
    for suffix in ("", "_lg"):
        write_wrdata(tmp_path / f"wake{suffix}.dat", "time", t,
                     {"v(src)": np.cos(2 * np.pi * F0 * t), "v(rfout)": flat, "v(en)": flat,
                      "idd": flat, "v(iref)": flat, "i(viref)": flat})
    with pytest.raises(MeasurementError, match="EN rises 0 times"):
        model.wake_fit(tmp_path, 1.2)


def test_noise_file_missing(tmp_path):
    with pytest.raises(MeasurementError):
        model.nf_at(tmp_path, F0)


def test_missing_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(MeasurementError, match="missing"):
        model.measure(tmp_path, "tt", 1.2, "header.spice", "cells.spice")


def test_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_run_raises(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.simulate(tmp_path, "* broken\nr1 a 0 {undefined_param}\n.op\n.end\n")

