"""The compiled Verilog-A model against its own equations, and the model bench's inputs."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata
from gracewake import MeasurementError, fit, model, sparam
from test_fit import F0, KNOWN, model_y, y_to_s

ROOT = Path(__file__).resolve().parent.parent
LOW = dict(KNOWN, r_in=41.0, l_in=3.5e-9, c_in=0.233e-12, gm_re=0.008, gm_im=-0.003,
           yr_re=1.1e-5, yr_im=-2.8e-6, r_d=375.0, l_d=2.8e-9, c_d=0.09e-12, c_out=0.243e-12)
MODE_PARAMS = {"a3": -3.7, "noise_in": fit.noise_density(2.0), "tau": 20e-9,
               "idd_on": 8.4e-3, "idd_off": 1.6e-8, "r_ref": 6.8e3}
LOW_MODE = dict(MODE_PARAMS, a3=-0.7, noise_in=fit.noise_density(5.5))

# LP: half the current, so less gm, a lower input real part and half the reference load
HIGH_LP = dict(KNOWN, r_in=30.0, c_in=0.21e-12, gm_re=0.022, gm_im=-0.011, r_d=420.0)
LOW_LP = dict(LOW, r_in=29.0, c_in=0.225e-12, gm_re=0.006, gm_im=-0.0025, r_d=400.0)
LP_MODE = dict(MODE_PARAMS, a3=-1.6, noise_in=fit.noise_density(2.6), idd_on=4.8e-3, r_ref=3.4e3)
# Low gain in LP takes a larger a3 than the transistors' because with less gm its third-order
# line sank into the two-tone run's numerical floor (0.4 dB off the closed form at a3 = -0.4).
LOW_LP_MODE = dict(LP_MODE, a3=-1.5, noise_in=fit.noise_density(6.3))
LINEAR = {"hg": KNOWN, "lg": LOW, "hg_lp": HIGH_LP, "lg_lp": LOW_LP}
NONLINEAR = {"hg": MODE_PARAMS, "lg": LOW_MODE, "hg_lp": LP_MODE, "lg_lp": LOW_LP_MODE}


@pytest.fixture(scope="session")
def osdi(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("osdi") / "gracewake_lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/gracewake_lna.va"), "-o", str(path)],
                   check=True, capture_output=True, timeout=120)
    return path


def write_card(folder: Path, linear: dict[str, dict]) -> tuple[Path, Path]:
    """Model card of every setting and a corner header in folder."""
    path = folder / "model.spice"
    path.write_text(model.model_card("test", {mode: dict(linear[mode], **NONLINEAR[mode])
                                              for mode in model.MODES}, F0))
    # the bench reference's mirror is kit PMOS
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n.param vdd=1.2\n")
    return path, header


@pytest.fixture(scope="session")
def card(tmp_path_factory) -> tuple[Path, Path]:
    return write_card(tmp_path_factory.mktemp("card"), LINEAR)


def run_model(name: str, folder: Path, card, osdi) -> Path:
    """Deck name in both power settings, in folder/name and folder/name_lp."""
    path, header = card
    model.run_deck(folder / name, name, name, str(header), [str(path)], osdi=osdi, timeout=300)
    return folder / name


# The compiled model

def test_model_s_parameters(tmp_path, card, osdi):
    # The model in the S-parameter bench gives its equations' two-port at every frequency.
    found = model.s_at(run_model("sparam", tmp_path, card, osdi))
    for mode, sp in found.items():
        band = (sp.freq >= 5e9) & (sp.freq <= 6e9)
        expected = y_to_s(model_y(sp.freq[band], LINEAR[mode]))
        assert np.allclose(sp.s[band], expected, rtol=1e-5, atol=1e-7), mode


def test_model_refit(tmp_path, card, osdi):
    # A fit of the model's own S-parameters returns the card's values.
    sp = sparam.read_sparams(run_model("sparam", tmp_path, card, osdi), sparam.FILES)
    params = fit.two_port(sp.freq, sp.s, F0)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=2e-3), name


def test_s21_error_is_a_prediction(tmp_path, osdi):
    # Transistors that follow the model's equations except for a bump in y21 that
    # is zero from 0.25 GHz off f0 outwards and 12 % at f0. The fit sees only the
    # equations, so the model misses the bump. With no reverse path y12 is 0 and
    # S21 = -2 Z0 y21 / ((1 + Z0 y11)(1 + Z0 y22)), so the transistors' S21 at f0
    # is 1.12 times the model's: an error of 20 log10(1.12) = 0.984 dB in high
    # gain. The other settings have no bump and read 0.
    freq = np.arange(5.0e9, 6.0e9 + 1, 50e6)
    bump = np.where(np.abs(freq - F0) < 0.25e9, 0.12 * np.cos(np.pi * (freq - F0) / 0.5e9) ** 2, 0)
    transistors = {}
    for mode, params in LINEAR.items():
        y = model_y(freq, dict(params, yr_re=0.0, yr_im=0.0))
        if mode == "hg":
            y[:, 1, 0] *= 1 + bump
        transistors[mode] = sparam.SParams(freq, y_to_s(y))

    fitted = {mode: fit.two_port(freq, sp.s, F0) for mode, sp in transistors.items()}
    folder = run_model("sparam", tmp_path, write_card(tmp_path, fitted), osdi)
    found = model.s_at(folder)
    error = model.s21_error(transistors, found)
    assert error == pytest.approx(20 * np.log10(1.12), abs=1e-3)
    assert error == pytest.approx(0.984, abs=1e-3)
    low_power = ("hg_lp", "lg_lp")
    assert model.s21_error({mode: transistors[mode] for mode in low_power},
                           {mode: found[mode] for mode in low_power}) < 1e-3


def test_model_noise_figure(tmp_path, card, osdi):
    folder = run_model("noise", tmp_path, card, osdi)
    assert model.nf_at(folder, F0) == {"hg": pytest.approx(2.0, abs=1e-3),
                                       "lg": pytest.approx(5.5, abs=1e-3),
                                       "hg_lp": pytest.approx(2.6, abs=1e-3),
                                       "lg_lp": pytest.approx(6.3, abs=1e-3)}


def terminated(freq, params, emf=0.0, current=0.0):
    """Gate and RFOUT phasors of the model between two 50 ohm ports.

    emf drives RFIN through 50 ohm and current is pushed into the drain node.
    The nodes are RFIN, the gate, the drain and RFOUT.
    """
    s = 2j * np.pi * freq
    x = freq / F0
    series = 1 / (params["r_in"] + s * params["l_in"])
    gate = s * params["c_in"]
    reverse = params["yr_re"] + 1j * params["yr_im"] * x
    forward = params["gm_re"] + 1j * params["gm_im"] * x
    drain = 1 / params["r_d"] + 1 / (s * params["l_d"]) + s * params["c_d"]
    output = s * params["c_out"]
    port = 1 / 50
    nodes = np.array([[port + series, -series, 0, 0],
                      [-series, series + gate, reverse, 0],
                      [0, forward, drain + output, -output],
                      [0, 0, -output, output + port]])
    v = np.linalg.solve(nodes, np.array([emf * port, 0, current, 0]))
    return v[1], v[3]


def test_model_intercept(tmp_path, card, osdi):
    # The drain current gm a3 v^3 holds a third-order line of 3/4 |a3| A1^2 A2 at
    # 2 f1 - f2 times gm there, with A1 and A2 the gate's tone amplitudes. It reaches
    # RFOUT as a current pushed into the drain. The fundamental's own compression
    # (9/4 a3 A^2, 0.05 dB) stays in the tolerance.
    folder = run_model("twotone", tmp_path, card, osdi)
    found = model.two_tone(folder)
    values = model.deck_params(model.DECKS["twotone"])
    f1, f2, level = values["f1"], values["f2"], values["level"]
    p_in = 10 * np.log10(level**2 / (8 * 50) / 1e-3)
    for mode, params in LINEAR.items():
        a3 = NONLINEAR[mode]["a3"]
        sides = []
        for near, far in ((f1, f2), (f2, f1)):
            gate_near, out_near = terminated(near, params, emf=level)
            gate_far, _ = terminated(far, params, emf=level)
            im3 = 2 * near - far
            gm = params["gm_re"] + 1j * params["gm_im"] * im3 / F0
            line = abs(gm) * 0.75 * abs(a3) * abs(gate_near) ** 2 * abs(gate_far)
            _, out_im3 = terminated(im3, params, current=line)
            sides.append(fit.iip3_dbm(p_in, abs(out_near), abs(out_im3)))
        assert found[mode] == pytest.approx(min(sides), abs=0.05), mode


def test_reference_pin_follows_enable(tmp_path, card, osdi):
    # With IREF held at 0.7 V the pin draws 0.7 V / 6.8 kohm = 102.9 uA with EN high
    # and nothing with EN low, where the circuit's switch releases the pin. LP high
    # selects the LP card's 3.4 kohm, 205.9 uA.
    path, _ = card
    deck = (f"* reference pin\n.include {path}\nvdd vdd 0 1.2\nven en 0 0\nvlg lg 0 0\nvlp lp 0 0\n"
            "vref iref 0 0.7\nrsrc rfin 0 50\nrload rfout 0 50\n"
            "xdut rfin rfout en lg lp iref vdd 0 gracewake_lna\n"
            ".control\nop\nlet off = -i(vref)\necho \"off $&off\"\n"
            "alter ven dc = 1.2\nop\nlet on = -i(vref)\necho \"on $&on\"\n"
            "alter vlp dc = 1.2\nop\nlet lp = -i(vref)\necho \"lp $&lp\"\n.endc\n.end\n")
    model.simulate(tmp_path, deck, osdi=osdi, timeout=120)
    log = (tmp_path / "run.log").read_text()
    current = {}
    for state in ("off", "on", "lp"):
        found = re.search(rf"^{state} (\S+)$", log, re.M)
        assert found, f"no {state} line in the log"
        current[state] = float(found[1])
    assert abs(current["off"]) < 1e-9
    assert current["on"] == pytest.approx(0.7 / 6.8e3, rel=1e-3)
    assert current["lp"] == pytest.approx(0.7 / 3.4e3, rel=1e-3)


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


def test_compose_includes_from_the_root(tmp_path):
    deck = model.compose(model.DECKS["sparam"], "sparam", "header.spice", ["cells.spice"])
    assert f".include {ROOT / 'benches/reference.spice'}\n" in deck
    assert ".include cells.spice\n" in deck


def test_compose_power_setting():
    low = model.compose(model.DECKS["sparam"], "sparam", "header.spice", ["cells.spice"])
    high = model.compose(model.DECKS["sparam"], "sparam", "header.spice", ["cells.spice"], lp=True)
    assert "\nvlp lpsel 0 0\n" in low and "vlp lpsel 0 {vdd}" not in low
    assert "\nvlp lpsel 0 {vdd}\n" in high and "vlp lpsel 0 0\n" not in high


def test_compose_needs_the_power_setting(tmp_path):
    deck = tmp_path / "full.sp"
    deck.write_text(f"* full power only\n{model.TOP}\nr1 a 0 50\n.end\n")
    with pytest.raises(MeasurementError, match="no 'vlp lpsel 0 0' line"):
        model.compose(deck, "full", "header.spice", ["cells.spice"])


def test_mode_file_folders(tmp_path):
    folder = tmp_path / "tone"
    assert model.mode_file(folder, "hg", "tone") == tmp_path / "tone/tone.dat"
    assert model.mode_file(folder, "lg", "tone") == tmp_path / "tone/tone_lg.dat"
    assert model.mode_file(folder, "hg_lp", "tone") == tmp_path / "tone_lp/tone.dat"
    assert model.mode_file(folder, "lg_lp", "noise", ".raw") == tmp_path / "tone_lp/noise_lg.raw"


def test_compose_include_missing(tmp_path):
    deck = tmp_path / "stray.sp"
    deck.write_text(f"* stray\n{model.TOP}\n{model.LP_LOW}\n.include benches/none.spice\n.end\n")
    with pytest.raises(MeasurementError, match="benches/none.spice is missing"):
        model.compose(deck, "stray", "header.spice", ["cells.spice"])


def test_missing_tone_file(tmp_path):
    with pytest.raises(MeasurementError):
        model.gate_gain(tmp_path / "tone", LINEAR)


ON_POINT = (" idd             idd             vpin            ipin\n"
            " 8.1e-03         8.1e-03         6.8e-01         1.0e-04\n")
OFF_POINT = (" idd             idd             vpin\n"
             " 2.0e-08         2.0e-08         1.2e+00\n")


def operating_points(path: Path) -> None:
    """The operating points of a mode's wake run, with EN high and low."""
    path.parent.mkdir(exist_ok=True)
    path.with_name(path.stem + "_op.dat").write_text(ON_POINT)
    path.with_name(path.stem + "_off_op.dat").write_text(OFF_POINT)


def test_wake_without_enable(tmp_path):
    t = np.arange(0, 100e-9, 10e-12)
    flat = np.zeros_like(t)
    for mode in model.MODES:
        path = model.mode_file(tmp_path / "wake", mode, "wake")
        operating_points(path)
        write_wrdata(path, "time", t,
                     {"v(src)": np.cos(2 * np.pi * F0 * t), "v(rfout)": flat, "v(en)": flat})
    with pytest.raises(MeasurementError, match="wake/wake.dat: EN rises 0 times"):
        model.wake_fit(tmp_path / "wake", 1.2)


def wake_files(folder: Path, tau: float, precharge: float, step_db: float) -> None:
    """Wake runs in high gain at both powers: EN rises at 5 ns and the gain rises with
    tau to step_db below final, where it steps to final once the precharge ends; and
    the operating points of every mode.
    """
    t = np.arange(0, 105e-9, 10e-12)
    after = np.clip(t - 5e-9, 0, None)
    final = 10 ** (16 / 20)
    gain = final * (1 - np.exp(-after / tau)) * np.where(after < precharge, 10 ** (-step_db / 20), 1)
    gain = np.maximum(gain, 1e-2)
    src = 6.325e-3 * np.cos(2 * np.pi * F0 * t)
    columns = {"v(src)": src, "v(rfout)": gain / 2 * src, "v(en)": np.where(t < 5e-9, 0, 1.2)}
    for mode, (_, suffix) in model.MODES.items():
        path = model.mode_file(folder, mode, "wake")
        operating_points(path)
        if suffix:
            continue
        write_wrdata(path, "time", t, columns)
        write_wrdata(path.with_name(path.stem + "_ac.dat"), "frequency", np.array([F0]),
                     {"src": np.array([1 + 0j]), "out": np.array([final / 2 + 0j])})


@pytest.mark.parametrize("tau, precharge, settle", [
    # The gain is within 1 dB of final (0.6 dB of its pre-step level) at
    # tau ln(1 / (1 - 10^(-0.6/20))) = 2.707 tau, well before the precharge ends.
    (1.5e-9, 8e-9, 2.707 * 1.5e-9),
    # At the end of the precharge the gain is 20 log10(0.955 (1 - e^-2.5)) = -1.14 dB
    # and steps to -0.74 dB, so the wake is the precharge.
    (2e-9, 5e-9, 5e-9),
])
def test_short_wake(tmp_path, tau, precharge, settle):
    wake_files(tmp_path / "wake", tau, precharge, 0.4)
    found = model.wake_fit(tmp_path / "wake", 1.2)
    for mode in ("hg", "hg_lp"):
        assert found[mode]["wake"] == pytest.approx(settle, abs=0.1e-9)
        # a first-order state is 1 dB from final after ln(1 / (1 - 10^(-1/20))) = 2.2187 tau
        assert found[mode]["tau"] == pytest.approx(found[mode]["wake"] / 2.2187, rel=1e-4)
    for mode, high_gain in (("lg", "hg"), ("lg_lp", "hg_lp")):
        # low gain: no wake of its own, the time constant of high gain at the same power
        assert "wake" not in found[mode]
        assert found[mode]["tau"] == found[high_gain]["tau"]
    for mode in model.MODES:
        # currents from the operating points with EN high and low
        assert found[mode]["idd_on"] == pytest.approx(8.1e-3)
        assert found[mode]["idd_off"] == pytest.approx(2e-8)
        assert found[mode]["r_ref"] == pytest.approx(6.8e3, rel=1e-9)


@pytest.mark.parametrize("missing", ["wake_off_op.dat", "wake_lg_off_op.dat", "wake_lg_op.dat"])
def test_operating_point_missing(tmp_path, missing):
    wake_files(tmp_path / "wake", 1.5e-9, 8e-9, 0.4)
    (tmp_path / "wake" / missing).unlink()
    with pytest.raises(MeasurementError):
        model.wake_fit(tmp_path / "wake", 1.2)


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



def test_aborted_transient_raises(tmp_path, monkeypatch):
    # ngspice exits 0 after "Timestep too small" and keeps the points it reached,
    # as it did at ff_cold in the wake run; the message alone must fail the run
    log = ('doAnalyses: TRAN:  Timestep too small; time = 5.38284e-09, timestep = 1.25e-23: '
           'trouble with node "nset"\ntran simulation(s) aborted\n')
    monkeypatch.setattr(model.subprocess, "run",
                        lambda *a, **k: subprocess.CompletedProcess(a, 0, stdout=log, stderr=""))
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.simulate(tmp_path, "* any deck\n.end\n")
