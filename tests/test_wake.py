"""Wake-up measurement against synthetic and ngspice transients."""

import numpy as np
import pytest

from conftest import VDD, precharged_gain, run_deck, time_grid, write_wake, write_wrdata
from gracewake import MeasurementError, envelope, wake


def test_known_step(wake_dir):
    # 10 dB for 60 ns after EN rises at 100 ns, then 15 dB, as in the AC run.
    figures = wake.measure(wake_dir, vdd=VDD)
    assert list(figures) == ["gain_db", "wake_ns", "wake1_ns", "gain_ss_db", "g_peak_mv"]
    assert figures["wake_ns"] == pytest.approx(60, abs=1)
    assert figures["wake1_ns"] == figures["wake_ns"]
    assert figures["gain_db"] == pytest.approx(15, abs=0.01)
    assert figures["gain_ss_db"] == pytest.approx(15, abs=1e-9)
    # A flat gate with its 3 mV tone has no peak.
    assert figures["g_peak_mv"] == pytest.approx(0, abs=0.05)


def test_envelope_amplitude():
    # Known tone on a DC level with uneven 2 to 6 ps steps
    t = time_grid(20e-9, seed=3)
    x = 0.8 + 0.25 * np.cos(2 * np.pi * 5.5e9 * t + 1.0)
    mid, amp = envelope.amplitude(t, x, 5.5e9, 1e-9, 19e-9)
    assert np.max(np.abs(amp - 0.25)) < 0.25 * 0.005
    assert mid[0] == pytest.approx(1e-9 + 0.5 / 5.5e9, rel=0.02)


def test_coarse_steps_fail():
    # 30 ps steps cannot carry a 5.5 GHz tone (period 182 ps).
    t = np.arange(0, 300e-9, 30e-12)
    x = np.cos(2 * np.pi * 5.5e9 * t)
    with pytest.raises(MeasurementError, match="time step of 30.0 ps .* coarser"):
        envelope.gain(t, x, x, 5.5e9, 0, 300e-9 - 30e-12)


def test_start_on_a_breakpoint():
    # 1 ns steps up to a sample at exactly 10 us, 5 ps steps after it. A start
    # time one rounding below the sample (10 * 1e-6) is judged from that sample,
    # and a coarse step after it still fails.
    t = np.concatenate((np.arange(0, 10e-6, 1e-9), 1e-5 + np.arange(0, 300e-9, 5e-12)))
    x = np.where(t >= 1e-5, np.sin(2 * np.pi * 5.5e9 * (t - 1e-5)), 0.0)
    env = envelope.gain(t, x, 2 * x, 5.5e9, 10 * 1e-6, t[-1])
    assert env.gain_db[5:] == pytest.approx(20 * np.log10(4), abs=0.01)

    late = t[(t < 10.1e-6) | (t > 10.1e-6 + 40e-12)]
    late_x = np.where(late >= 1e-5, np.sin(2 * np.pi * 5.5e9 * (late - 1e-5)), 0.0)
    with pytest.raises(MeasurementError, match="coarser"):
        envelope.gain(late, late_x, late_x, 5.5e9, 10 * 1e-6, late[-1])


TWO = dict(t_end=1200e-9, en_edges=[(100e-9, 600e-9), (700e-9, None)])


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_window(tmp_path, worse):
    pre = [80e-9, 30e-9] if worse == 1 else [30e-9, 80e-9]
    finals = [14.8, 15.0] if worse == 1 else [15.0, 14.8]
    gain = precharged_gain([100e-9, 700e-9], [600e-9, None], pre, finals)
    write_wake(tmp_path, TWO["t_end"], TWO["en_edges"], gain)
    figures = wake.measure(tmp_path, vdd=VDD)
    assert figures["wake1_ns"] == pytest.approx(pre[0] * 1e9, abs=1)
    assert figures["wake2_ns"] == pytest.approx(pre[1] * 1e9, abs=1)
    assert figures["wake_ns"] == pytest.approx(80, abs=1)
    assert figures["gain_db"] == pytest.approx(14.8, abs=0.01)
    assert "wake3_ns" not in figures


def gate_bumps(rises, falls, heights, level=0.6, rise_time=1e-9, bump_time=10e-9):
    """Gate level that is 0 in power-down and rises to level with a bump on top.

    The bump in window n peaks heights[n] above level, bump_time after EN rises.
    """

    def g(t):
        out = np.zeros_like(t)
        for rise, fall, height in zip(rises, falls, heights):
            fall = fall if fall is not None else np.inf
            x = np.clip(t - rise, 0, None)
            shape = level * (1 - np.exp(-x / rise_time)) + height * x / bump_time * np.exp(
                1 - x / bump_time)
            out = np.where((t >= rise) & (t < fall), shape, out)
        return out

    return g


@pytest.mark.parametrize("heights", [(30e-3, 12e-3), (12e-3, 30e-3), (30e-3, 12e-3, 20e-3),
                                     (30e-3, 20e-3, 12e-3)])
def test_gate_peaks(tmp_path, heights):
    # The first window follows the long power-down; the short figure is the
    # highest of the later ones.
    rises = [100e-9, 600e-9, 1100e-9][: len(heights)]
    falls = [550e-9, 1050e-9][: len(heights) - 1] + [None]
    t_end = rises[-1] + 500e-9
    gain = precharged_gain(rises, falls, [60e-9] * len(rises), [15.0] * len(rises))
    write_wake(tmp_path, t_end, list(zip(rises, falls)), gain,
               g_level=gate_bumps(rises, falls, heights))
    figures = wake.measure(tmp_path, vdd=VDD)
    assert figures["g_peak_mv"] == pytest.approx(heights[0] * 1e3, abs=0.1)
    assert figures["g_peak_short_mv"] == pytest.approx(max(heights[1:]) * 1e3, abs=0.1)


def test_gate_column_missing_fails(wake_dir, tmp_path):
    for name in ("wake_ac.dat", "wake_op.dat"):
        (tmp_path / name).write_bytes((wake_dir / name).read_bytes())
    table = np.loadtxt(wake_dir / "wake_tran.dat", skiprows=1)
    write_wrdata(tmp_path / "wake_tran.dat", "time", table[:, 0],
                 {"src": table[:, 1], "out": table[:, 2], "en": table[:, 3],
                  "pre": table[:, 5]}, digits=9)
    with pytest.raises(MeasurementError, match="column 'g' missing"):
        wake.measure(tmp_path, vdd=VDD)


def test_settled_from_start(tmp_path):
    # Within 1 dB of the final gain from the first cycle, so the wake time is 0.
    gain = precharged_gain([100e-9], [None], [0.0], [15.0])
    write_wake(tmp_path, 700e-9, [(100e-9, None)], gain)
    assert wake.measure(tmp_path, vdd=VDD)["wake_ns"] == 0


def test_stuck_precharge_fails(tmp_path):
    # Stuck in the precharged state, 2 dB under the AC gain.
    write_wake(tmp_path, 700e-9, [(100e-9, None)], lambda t: np.full_like(t, 13.0))
    with pytest.raises(MeasurementError, match=r"small-signal check.*13\.000 dB.*-2\.000 dB"):
        wake.measure(tmp_path, vdd=VDD)


def test_gate_off_fails(tmp_path):
    gain = precharged_gain([100e-9], [None], [60e-9], [15.0])
    write_wake(tmp_path, 700e-9, [(100e-9, None)], gain, g_offset=5e-3)
    with pytest.raises(MeasurementError, match=r"gate check.*\+5\.000 mV"):
        wake.measure(tmp_path, vdd=VDD)


def test_precharge_high_at_end_fails(tmp_path):
    gain = precharged_gain([100e-9], [None], [60e-9], [15.0])
    write_wake(tmp_path, 700e-9, [(100e-9, None)], gain,
               pre=lambda t: np.where(t > 650e-9, VDD, 0.0))
    with pytest.raises(MeasurementError, match="precharge check.*1.2 V"):
        wake.measure(tmp_path, vdd=VDD)


def test_drift_fails(tmp_path):
    # Still rising by 0.3 dB over the last 100 ns
    def gain(t):
        base = precharged_gain([100e-9], [None], [60e-9], [15.0])(t)
        return base + 0.3 * np.clip((t - 600e-9) / 100e-9, 0, 1)

    write_wake(tmp_path, 700e-9, [(100e-9, None)], gain, gain_ss=15.2)
    with pytest.raises(MeasurementError, match=r"drift check: window 1: gain moves 0\.3"):
        wake.measure(tmp_path, vdd=VDD)


def test_short_window_fails(tmp_path):
    gain = precharged_gain([100e-9, 500e-9], [250e-9, None], [60e-9, 60e-9], [15.0, 15.0])
    write_wake(tmp_path, 1000e-9, [(100e-9, 250e-9), (500e-9, None)], gain)
    with pytest.raises(MeasurementError, match="window 1 .* lasts 150.0.. ns, shorter than 190"):
        wake.measure(tmp_path, vdd=VDD)


def test_cut_window_fails_on_its_checks(tmp_path):
    # Windows of 200 ns with PRE high for the first 110 ns of each: the gain is
    # flat after it, but PRE falls inside the last 100 ns, so the run fails
    # rather than reading a wake from a window too short for its checks.
    rises, falls = [10e-9, 250e-9], [210e-9, None]
    gain = precharged_gain(rises, falls, [110e-9, 20e-9], [15.0, 15.0])
    write_wake(tmp_path, 450e-9, [(10e-9, 210e-9), (250e-9, None)], gain,
               pre=lambda t: 1.2 * ((t > 10e-9) & (t < 120e-9)))
    with pytest.raises(MeasurementError, match="precharge check: window 1: pre reaches .* in the last 100 ns"):
        wake.measure(tmp_path, vdd=VDD)


@pytest.mark.parametrize("window", [1, 2])
def test_each_window_is_checked(tmp_path, window):
    # The gate 3 mV off its operating point at the end of one window only
    rises, falls = [10e-9, 250e-9], [210e-9, None]
    gain = precharged_gain(rises, falls, [20e-9, 20e-9], [15.0, 15.0])
    low, high = (180e-9, 240e-9) if window == 1 else (420e-9, 451e-9)

    def level(t):
        return 0.6 + 3e-3 * ((t > low) & (t < high))

    write_wake(tmp_path, 450e-9, [(10e-9, 210e-9), (250e-9, None)], gain, g_level=level)
    with pytest.raises(MeasurementError, match=f"gate check: g at the end of window {window} "):
        wake.measure(tmp_path, vdd=VDD)


def test_first_window_against_ac_gain(tmp_path):
    # A first window that settles 0.5 dB under the AC gain fails, even though the
    # last window reads the AC gain.
    gain = precharged_gain([10e-9, 250e-9], [210e-9, None], [20e-9, 20e-9], [14.5, 15.0])
    write_wake(tmp_path, 450e-9, [(10e-9, 210e-9), (250e-9, None)], gain)
    with pytest.raises(MeasurementError, match="small-signal check: window 1's final gain 14.500"):
        wake.measure(tmp_path, vdd=VDD)


def test_no_enable_fails(tmp_path):
    write_wake(tmp_path, 700e-9, [], lambda t: np.full_like(t, 15.0))
    with pytest.raises(MeasurementError, match="en never rises"):
        wake.measure(tmp_path, vdd=VDD)


def test_ac_needs_tone_frequency(wake_dir, tmp_path):
    for name in ("wake_tran.dat", "wake_op.dat"):
        (tmp_path / name).write_bytes((wake_dir / name).read_bytes())
    write_wrdata(tmp_path / "wake_ac.dat", "frequency", [5.4e9, 5.6e9],
                 {"src": np.ones(2, complex), "out": np.full(2, 2.8 + 0j)})
    with pytest.raises(MeasurementError, match="no point at exactly 5.5e"):
        wake.measure(tmp_path, vdd=VDD)


def test_ngspice_bench(tmp_path):
    # ngspice time steps with EN at 100 ns, 60 ns of precharge and 15 dB.
    run_deck("wake_bench.sp", tmp_path, ["wake_tran.dat"])
    run_deck("op_scale.sp", tmp_path, ["wake_op.dat"])
    write_wrdata(tmp_path / "wake_ac.dat", "frequency", [5.5e9],
                 {"src": np.ones(1, complex), "out": np.full(1, 0.5 * 10 ** 0.75 + 0j)})
    figures = wake.measure(tmp_path, vdd=VDD)
    assert figures["wake_ns"] == pytest.approx(60, abs=1)
    assert figures["gain_db"] == pytest.approx(15, abs=0.01)


def test_short_window_option(tmp_path):
    # One wake of 150 ns: refused at the default 190 ns and read with a 140 ns
    # minimum, 13 ns of precharge then 14 dB.
    gain = precharged_gain([10e-9], [None], [13e-9], [14.0])
    write_wake(tmp_path, 160e-9, [(10e-9, None)], gain, gain_ss=14.0)
    with pytest.raises(MeasurementError, match="lasts 149.99. ns, shorter than 190"):
        wake.measure(tmp_path, vdd=VDD)
    figures = wake.measure(tmp_path, vdd=VDD, window_min=140e-9)
    assert figures["wake_ns"] == pytest.approx(13, abs=0.2)
    assert figures["gain_db"] == pytest.approx(14, abs=0.01)
    with pytest.raises(MeasurementError, match="lasts 149.99. ns, shorter than 160"):
        wake.measure(tmp_path, vdd=VDD, window_min=160e-9)


def test_window_option_covers_precharge_check(tmp_path):
    gain = precharged_gain([10e-9], [None], [13e-9], [14.0])
    write_wake(tmp_path, 260e-9, [(10e-9, None)], gain, gain_ss=14.0)
    with pytest.raises(MeasurementError, match="shorter than the 100 ns of the precharge check"):
        wake.measure(tmp_path, vdd=VDD, window_min=80e-9)
