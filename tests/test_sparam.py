"""S-parameters and their worst-case figures against known answers."""

import numpy as np
import pytest
import skrf

from conftest import run_deck, sweep_files
from gracewake import MeasurementError, sparam

PAD_DB = 20 * np.log10(2)  # 6.0206 dB


def db(x):
    return 20 * np.log10(np.abs(x))


def test_pad(pad_dir):
    figures = sparam.measure(pad_dir)
    assert figures["s21_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["s21_min_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["s12_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["s11_max_db"] < -40 and figures["s22_max_db"] < -40
    assert figures["s11_5g0_db"] < -40 and figures["s11_6g0_db"] < -40
    # With S11 = S22 = 0 and S21 = S12 = 1/2, K is (1 + 1/16) / (2/4) and
    # |Delta| is 1/4.
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-6)


def test_series_rc(tmp_path):
    run_deck("series_rc.sp", tmp_path, ["sp1.dat", "sp2.dat"])
    sp = sparam.read_sparams(tmp_path)
    # A series impedance Z between 50 ohm ports has S11 = S22 = Z/(Z + 100)
    # and S21 = S12 = 100/(Z + 100), which follows from its ABCD matrix.
    z = 30 + 1 / (2j * np.pi * sp.freq * 1e-12)
    s11 = z / (z + 100)
    s21 = 100 / (z + 100)
    # Lossless reference passes all power
    zc = z - 30
    assert np.allclose(np.abs(zc / (zc + 100)) ** 2 + np.abs(100 / (zc + 100)) ** 2, 1)
    for got, want in ((sp.s11, s11), (sp.s21, s21), (sp.s12, s21), (sp.s22, s11)):
        assert np.max(np.abs(got - want)) < 1e-4
    # Check spot frequencies by value to catch a shifted frequency axis.
    for f in (1e8, 5.5e9, 3e10):
        i = int(np.flatnonzero(sp.freq == f)[0])
        zf = 30 + 1 / (2j * np.pi * f * 1e-12)
        assert abs(sp.s21[i] - 100 / (zf + 100)) < 1e-4
        assert abs(sp.s11[i] - zf / (zf + 100)) < 1e-4


def test_non_reciprocal(tmp_path):
    run_deck("unilateral.sp", tmp_path, ["sp1.dat", "sp2.dat"])
    sp = sparam.read_sparams(tmp_path)
    y = np.array([[1 / 100, -0.002], [-0.2, 1 / 40]])
    want = (np.eye(2) - 50 * y) @ np.linalg.inv(np.eye(2) + 50 * y)
    # All four magnitudes differ (0.895, 0.0842, 8.42 and 0.263).
    assert len({round(abs(x), 3) for x in want.ravel()}) == 4
    for i in range(2):
        for j in range(2):
            assert np.max(np.abs(sp.s[:, i, j] - want[i, j])) < 1e-4, (i, j)
    figures = sparam.measure(tmp_path)
    assert figures["s21_db"] == pytest.approx(db(want[1, 0]), abs=1e-4)
    assert figures["s12_db"] == pytest.approx(db(want[0, 1]), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(db(want[1, 1]), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(db(want[0, 0]), abs=1e-4)


@pytest.mark.parametrize("deck", ["unilateral.sp", "series_rc.sp"])
def test_stability_matches_scikit_rf(tmp_path, deck):
    run_deck(deck, tmp_path, ["sp1.dat", "sp2.dat"])
    sp = sparam.read_sparams(tmp_path)
    k, delta = sparam.stability(sp)
    network = sparam.to_network(sp)
    assert np.allclose(k, network.stability, rtol=1e-9)
    s = network.s
    assert np.allclose(delta, np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]))


# The hand-made sweeps run from 50 MHz to 30.05 GHz in 50 MHz steps to put
# points just outside the band and the stability range.
FREQ = np.round(np.arange(1, 602) * 50e6)


def base():
    n = FREQ.size
    return (np.full(n, 0.1 + 0j), np.full(n, 4.0 + 0j), np.full(n, 0.01 + 0j),
            np.full(n, 0.2 + 0j))


def at(f):
    return int(np.flatnonzero(FREQ == f)[0])


@pytest.mark.parametrize("low_edge, high_edge", [(3.0, 3.5), (3.5, 3.0)])
def test_s21_min_either_edge(tmp_path, low_edge, high_edge):
    s11, s21, s12, s22 = base()
    s21[at(5.0e9)], s21[at(6.0e9)] = low_edge, high_edge
    s21[at(4.95e9)] = s21[at(6.05e9)] = 1.0  # out of band
    s21[at(5.5e9)] = 3.8
    figures = sparam.measure(sweep_files(tmp_path, FREQ, s11, s21, s12, s22))
    assert figures["s21_min_db"] == pytest.approx(db(3.0), abs=1e-9)
    assert figures["s21_db"] == pytest.approx(db(3.8), abs=1e-9)


@pytest.mark.parametrize("low_edge, high_edge", [(0.5, 0.4), (0.4, 0.5)])
def test_s11_max_either_edge(tmp_path, low_edge, high_edge):
    s11, s21, s12, s22 = base()
    s11[at(5.0e9)], s11[at(6.0e9)] = low_edge, high_edge
    s11[at(4.95e9)] = s11[at(6.05e9)] = 0.9
    s22[at(5.0e9)], s22[at(6.0e9)] = high_edge, low_edge
    s22[at(4.95e9)] = s22[at(6.05e9)] = 0.9
    s12[at(5.5e9)] = 0.012
    figures = sparam.measure(sweep_files(tmp_path, FREQ, s11, s21, s12, s22))
    assert figures["s11_max_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert figures["s11_5g0_db"] == pytest.approx(db(low_edge), abs=1e-9)
    assert figures["s11_6g0_db"] == pytest.approx(db(high_edge), abs=1e-9)
    assert figures["s12_db"] == pytest.approx(db(0.012), abs=1e-9)


@pytest.mark.parametrize("low_end, high_end", [(0.05, 0.03), (0.03, 0.05)])
def test_k_and_delta_either_end(tmp_path, low_end, high_end):
    s11, s21, s12, s22 = base()
    s12[at(0.1e9)], s12[at(30e9)] = low_end, high_end
    s12[at(0.05e9)] = s12[at(30.05e9)] = 0.2  # outside 0.1 to 30 GHz
    figures = sparam.measure(sweep_files(tmp_path, FREQ, s11, s21, s12, s22))
    worst = np.array([[[0.1, 0.05], [4.0, 0.2]]])
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=worst, z0=50)
    assert figures["k_min"] == pytest.approx(network.stability[0], rel=1e-9)
    assert figures["delta_max"] == pytest.approx(abs(0.1 * 0.2 - 0.05 * 4.0), rel=1e-9)


def test_refusals(tmp_path):
    s11, s21, s12, s22 = base()
    sweep_files(tmp_path, FREQ, s11, s21, s12, s22)
    # Spot and range outside the data
    with pytest.raises(MeasurementError, match="no point at exactly 5.45"):
        sparam.measure(tmp_path, freq=5.45e9 + 1e6)
    with pytest.raises(MeasurementError, match="does not cover"):
        sparam.measure(tmp_path, stab=(1e8, 40e9))
    # Sweep stopping at 20 GHz
    keep = FREQ <= 20e9
    sweep_files(tmp_path, FREQ[keep], s11[keep], s21[keep], s12[keep], s22[keep])
    with pytest.raises(MeasurementError, match="stability range.*does not cover"):
        sparam.measure(tmp_path)
    # Runs on different frequencies
    sweep_files(tmp_path, FREQ, s11, s21, s12, s22)
    text = (tmp_path / "sp2.dat").read_text()
    text = text.replace("5.500000000000000e+09", "5.500000001000000e+09")
    (tmp_path / "sp2.dat").write_text(text)
    with pytest.raises(MeasurementError, match="different frequencies"):
        sparam.measure(tmp_path)
