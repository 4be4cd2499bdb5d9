"""S-parameters and their worst-case figures against known answers."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import run_deck, run_modes, sweep_files, write_wrdata
from gracewake import MeasurementError, sparam

PAD_DB = 20 * np.log10(2)  # 6.0206 dB
PAD_5_DB = 20 * np.log10(5)  # 13.9794 dB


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
    assert max(figures[f"s22_{label}_db"] for label in ("5g0", "5g5", "6g0")) < -40

    # The same pad in low gain
    assert figures["lg_s21_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["lg_step_db"] == pytest.approx(0, abs=1e-6)
    assert figures["lg_s11_max_db"] < -40 and figures["lg_s22_max_db"] < -40
    assert figures["lg_k_min"] == pytest.approx(2.125, abs=1e-6)
    assert figures["lg_delta_max"] == pytest.approx(0.25, abs=1e-6)


def test_pad_in_each_mode(pad_modes_dir):
    # The 6.02 dB pad in high gain and the 13.98 dB pad in low gain. The step
    # is 20 log10(5/2) = 7.96 dB.
    figures = sparam.measure(pad_modes_dir)
    assert figures["s21_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["s21_min_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["s12_db"] == pytest.approx(-PAD_DB, abs=0.02)
    assert figures["lg_s21_db"] == pytest.approx(-PAD_5_DB, abs=0.02)
    assert figures["lg_step_db"] == pytest.approx(PAD_5_DB - PAD_DB, abs=0.02)
    assert figures["lg_step_db"] == pytest.approx(7.96, abs=0.01)

    # The ratio 5 pad has S21 = 1/5, so K is (1 + 1/625) / (2/25) and |Delta|
    # is 1/25. The ratio 2 pad is the worse in both.
    assert figures["lg_k_min"] == pytest.approx(12.52, abs=1e-5)
    assert figures["lg_delta_max"] == pytest.approx(0.04, abs=1e-6)
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-6)
    assert figures["s11_max_db"] < -40 and figures["lg_s11_max_db"] < -40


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
    run_modes("unilateral.sp", tmp_path, ["sp1.dat", "sp2.dat"])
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


def mode_sweeps(folder, high, low):
    """Write the high-gain and the low-gain files, each from (s11, s21, s12, s22)."""
    sweep_files(folder, FREQ, *high, modes=("",))
    sweep_files(folder, FREQ, *low, modes=("_lg",))
    return folder


@pytest.mark.parametrize("worse", ["high", "low"])
def test_s11_worse_mode(tmp_path, worse):
    # One mode is worse at 5 GHz and over the band, the other at 6 GHz.
    first, second = base(), base()
    first[0][at(5.0e9)], first[0][at(6.0e9)] = 0.5, 0.3
    second[0][at(5.0e9)], second[0][at(6.0e9)] = 0.4, 0.45
    second[0][at(4.95e9)] = second[0][at(6.05e9)] = 0.9  # out of band
    high, low = (first, second) if worse == "high" else (second, first)
    figures = sparam.measure(mode_sweeps(tmp_path, high, low))
    assert figures["s11_max_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert figures["s11_5g0_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert figures["s11_6g0_db"] == pytest.approx(db(0.45), abs=1e-9)
    want_lg = 0.5 if worse == "low" else 0.45
    assert figures["lg_s11_max_db"] == pytest.approx(db(want_lg), abs=1e-9)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_k_and_delta_worse_mode(tmp_path, worse):
    # More feedback at 0.1 GHz in one mode lowers K and raises |Delta|.
    first, second = base(), base()
    first[2][at(0.1e9)] = 0.05
    second[2][at(30e9)] = 0.03
    high, low = (first, second) if worse == "high" else (second, first)
    figures = sparam.measure(mode_sweeps(tmp_path, high, low))

    def rollett(s12):
        s = np.array([[[0.1, s12], [4.0, 0.2]]])
        network = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=s, z0=50)
        return network.stability[0]

    k_worse, k_better = rollett(0.05), rollett(0.03)
    delta_worse, delta_better = abs(0.02 - 0.05 * 4.0), abs(0.02 - 0.03 * 4.0)
    assert k_worse < k_better and delta_worse > delta_better
    assert figures["k_min"] == pytest.approx(k_worse, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(delta_worse, rel=1e-9)
    low_worse = worse == "low"
    assert figures["lg_k_min"] == pytest.approx(k_worse if low_worse else k_better, rel=1e-9)
    assert figures["lg_delta_max"] == pytest.approx(
        delta_worse if low_worse else delta_better, rel=1e-9)


@pytest.mark.parametrize("lg_s21", [1.0, 8.0])
def test_high_gain_figures_ignore_low_gain(tmp_path, lg_s21):
    # Gain, isolation and output match come from high gain only.
    high, low = base(), base()
    high[1][at(5.0e9)] = 3.5
    high[3][at(5.0e9)], high[3][at(5.5e9)], high[3][at(6.0e9)] = 0.3, 0.25, 0.35
    low[1][:] = lg_s21
    low[2][:] = 0.05
    low[3][:] = 0.6
    figures = sparam.measure(mode_sweeps(tmp_path, high, low))
    assert figures["s21_db"] == pytest.approx(db(4.0), abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(db(3.5), abs=1e-9)
    assert figures["s12_db"] == pytest.approx(db(0.01), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(db(0.35), abs=1e-9)
    assert figures["s22_5g0_db"] == pytest.approx(db(0.3), abs=1e-9)
    assert figures["s22_5g5_db"] == pytest.approx(db(0.25), abs=1e-9)
    assert figures["s22_6g0_db"] == pytest.approx(db(0.35), abs=1e-9)
    assert figures["lg_s22_max_db"] == pytest.approx(db(0.6), abs=1e-9)
    assert figures["lg_s21_db"] == pytest.approx(db(lg_s21), abs=1e-9)
    assert figures["lg_step_db"] == pytest.approx(db(4.0) - db(lg_s21), abs=1e-9)


def test_printed_figures(tmp_path):
    s11, s21, s12, s22 = base()
    figures = sparam.measure(sweep_files(tmp_path, FREQ, s11, s21, s12, s22))
    assert list(figures) == [
        "s21_min_db", "s11_max_db", "s12_db", "s21_db", "s11_5g0_db", "s11_6g0_db",
        "s22_max_db", "k_min", "delta_max", "s22_5g0_db", "s22_5g5_db", "s22_6g0_db",
        "lg_s21_db", "lg_step_db", "lg_s11_max_db", "lg_s22_max_db", "lg_k_min",
        "lg_delta_max"]


def garble(path):
    lines = path.read_text().split("\n")
    lines[7] = lines[7].replace("e", "#", 1)
    path.write_text("\n".join(lines))


def other_frequencies(path):
    text = path.read_text().replace("5.500000000000000e+09", "5.500000001000000e+09")
    path.write_text(text)


def src_zero(path):
    ones = np.ones(FREQ.size, complex)
    write_wrdata(path, "frequency", FREQ, {"src": 0 * ones, "p1": ones, "p2": ones})


def short_sweep(path):
    lines = path.read_text().split("\n")
    keep = [line for line in lines[1:] if line and float(line.split()[0]) <= 20e9]
    path.write_text("\n".join([lines[0], *keep]) + "\n")


@pytest.mark.parametrize("name, breakage, message", [
    ("sp1_lg.dat", Path.unlink, "sp1_lg.dat: file not found"),
    ("sp2_lg.dat", Path.unlink, "sp2_lg.dat: file not found"),
    ("sp1_lg.dat", garble, "sp1_lg.dat: line 8: field .* not a number"),
    ("sp2_lg.dat", other_frequencies, "sp1_lg.dat and sp2_lg.dat have different frequencies"),
    ("sp1_lg.dat", src_zero, "sp1_lg.dat: column 'src' is zero"),
], ids=["sp1-missing", "sp2-missing", "garbled", "frequencies", "src-zero"])
def test_low_gain_refused(tmp_path, name, breakage, message):
    s11, s21, s12, s22 = base()
    sweep_files(tmp_path, FREQ, s11, s21, s12, s22)
    sparam.measure(tmp_path)
    breakage(tmp_path / name)
    with pytest.raises(MeasurementError, match=message):
        sparam.measure(tmp_path)


def test_low_gain_must_cover_the_range(tmp_path):
    s11, s21, s12, s22 = base()
    sweep_files(tmp_path, FREQ, s11, s21, s12, s22)
    for name in ("sp1_lg.dat", "sp2_lg.dat"):
        short_sweep(tmp_path / name)
    with pytest.raises(MeasurementError, match="stability range.*does not cover"):
        sparam.measure(tmp_path)


def test_lp_figures(tmp_path):
    # Full power as base(), LP in high gain with S21 of 3 (9.54 dB) and 2.5 at
    # 5 GHz, LP in low gain with S21 of 0.5 and S11 of 0.35 at 6 GHz.
    sweep_files(tmp_path, FREQ, *base())
    lp = base()
    lp[1][:] = 3.0
    lp[1][at(5.0e9)] = 2.5
    lp[1][at(4.95e9)] = 1.0  # out of band
    sweep_files(tmp_path, FREQ, *lp, modes=("_lp",))
    lp_lg = base()
    lp_lg[1][:] = 0.5
    lp_lg[0][at(6.0e9)] = 0.35
    sweep_files(tmp_path, FREQ, *lp_lg, modes=("_lp_lg",))

    full = sparam.measure(tmp_path)
    figures = sparam.measure(tmp_path, lp=True)
    assert {name: figures[name] for name in full} == full
    assert sorted(set(figures) - set(full)) == sorted(
        prefix + name for prefix in ("lp_", "lp_lg_") for name in sparam.LP_NAMES)
    assert figures["lp_s21_db"] == pytest.approx(db(3.0), abs=1e-9)
    assert figures["lp_s21_min_db"] == pytest.approx(db(2.5), abs=1e-9)
    assert figures["lp_s11_max_db"] == pytest.approx(-20, abs=1e-9)
    assert figures["lp_lg_s21_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert figures["lp_lg_s11_max_db"] == pytest.approx(db(0.35), abs=1e-9)

    # With S11 = 0.1, S22 = 0.2 and S12 = 0.01, K = (0.95 + |delta|^2) / (0.02 S21) and
    # |delta| = |0.02 - 0.01 S21|, so LP high gain is worst where S21 is 3. In LP low
    # gain, S11 of 0.35 at 6 GHz gives K = (1 - 0.1225 - 0.04 + 0.065^2) / 0.01 and
    # |delta| = |0.07 - 0.005|.
    assert figures["lp_k_min"] == pytest.approx((0.95 + 0.01**2) / 0.06, rel=1e-9)
    assert figures["lp_delta_max"] == pytest.approx(0.01, rel=1e-9)
    assert figures["lp_lg_k_min"] == pytest.approx(84.1725, rel=1e-9)
    assert figures["lp_lg_delta_max"] == pytest.approx(0.065, rel=1e-9)


def test_lp_files_required(tmp_path):
    sweep_files(tmp_path, FREQ, *base(), modes=("", "_lg", "_lp"))
    sparam.measure(tmp_path)
    with pytest.raises(MeasurementError, match="sp1_lp_lg.dat: file not found"):
        sparam.measure(tmp_path, lp=True)
