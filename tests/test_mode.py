"""Gain modes and their settling against synthetic and ngspice transients."""

import numpy as np
import pytest

from conftest import VDD, run_deck, switched_gain, time_grid, write_mode, write_wrdata
from gracewake import MeasurementError, mode

UP, DOWN, END = 100e-9, 200e-9, 300e-9
EDGES = [(UP, DOWN)]

# The LG crossings sit in the middle of the 20 ps edges.
HALF_EDGE = 10e-12


def test_known_switch(tmp_path):
    # 15 dB, then 3 dB with tau = 2 ns, then 15 dB again with tau = 3 ns. The
    # gain is 1 dB from its final value at tau * ln(12) after each edge.
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN))
    figures = mode.measure(tmp_path, vdd=VDD)
    assert list(figures) == ["gain_hg_db", "gain_lg_db", "mode_step_db", "gain_hg2_db",
                             "settle_lg_ns", "settle_hg_ns", "settle_ns"]
    assert figures["gain_hg_db"] == pytest.approx(15, abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(3, abs=0.01)
    assert figures["mode_step_db"] == pytest.approx(12, abs=0.01)
    assert figures["gain_hg2_db"] == pytest.approx(15, abs=0.01)
    settle_lg = (2e-9 * np.log(12) - HALF_EDGE) * 1e9
    settle_hg = (3e-9 * np.log(12) - HALF_EDGE) * 1e9
    assert settle_lg == pytest.approx(4.960, abs=1e-3)
    # Interpolating the uneven time steps leaves about 0.01 dB of ripple on the
    # envelope, which moves the 1 dB point by up to 20 ps at 0.5 dB/ns.
    assert figures["settle_lg_ns"] == pytest.approx(settle_lg, abs=0.05)
    assert figures["settle_hg_ns"] == pytest.approx(settle_hg, abs=0.05)
    assert figures["settle_ns"] == figures["settle_hg_ns"]


def test_worse_change_is_the_figure(tmp_path):
    # The change to low gain is the slower one here.
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN, tau_up=4e-9, tau_down=1e-9))
    figures = mode.measure(tmp_path, vdd=VDD)
    assert figures["settle_lg_ns"] > figures["settle_hg_ns"]
    assert figures["settle_ns"] == figures["settle_lg_ns"]


@pytest.mark.parametrize("high, low, high2", [(15.0, 3.0, 14.5), (8.0, 14.0, 9.0)])
def test_step_sign(tmp_path, high, low, high2):
    # The step is high minus low gain, negative when low gain has more gain.
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN, high, low, high2=high2))
    figures = mode.measure(tmp_path, vdd=VDD)
    assert figures["mode_step_db"] == pytest.approx(high - low, abs=0.01)
    assert figures["gain_hg_db"] == pytest.approx(high, abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(low, abs=0.01)
    assert figures["gain_hg2_db"] == pytest.approx(high2, abs=0.01)


def test_instant_switch_settles_at_once(tmp_path):
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN, tau_up=1e-15, tau_down=1e-15))
    figures = mode.measure(tmp_path, vdd=VDD)
    assert figures["settle_lg_ns"] == 0 and figures["settle_hg_ns"] == 0


FLAT = switched_gain(UP, DOWN, 15.0, 15.0)


@pytest.mark.parametrize("edges, start_high, message", [
    ([], False, "upward 0 and downward 0 times"),
    ([(UP, None)], False, "upward 1 and downward 0 times"),
    ([(80e-9, 150e-9), (220e-9, None)], False, "upward 2 and downward 1 times"),
    ([(80e-9, 150e-9), (220e-9, 290e-9)], False, "upward 2 and downward 2 times"),
    (EDGES, True, "lg starts at 1.2 V, not low"),
], ids=["no-edge", "rise-only", "two-rises", "two-pulses", "starts-high"])
def test_lg_edges_refused(tmp_path, edges, start_high, message):
    write_mode(tmp_path, END, edges, FLAT, start_high=start_high)
    with pytest.raises(MeasurementError, match=message):
        mode.measure(tmp_path, vdd=VDD)


@pytest.mark.parametrize("up, down, end, what, length", [
    (25e-9, 150e-9, 250e-9, "high gain before the LG rise", "25.010"),
    (100e-9, 125e-9, 250e-9, "low gain", "25.000"),
    (100e-9, 225e-9, 250e-9, "high gain after the LG fall", "24.990"),
])
def test_short_window_fails(tmp_path, up, down, end, what, length):
    write_mode(tmp_path, end, [(up, down)], switched_gain(up, down))
    with pytest.raises(MeasurementError, match=f"^{what}: .* lasts {length} ns, shorter than 30"):
        mode.measure(tmp_path, vdd=VDD)


def test_drifting_final_window_fails(tmp_path):
    # Still rising by 0.3 dB over the last 20 ns
    def gain(t):
        return switched_gain(UP, DOWN)(t) + 0.3 * np.clip((t - 280e-9) / 20e-9, 0, 1)

    write_mode(tmp_path, END, EDGES, gain)
    with pytest.raises(MeasurementError,
                       match=r"^drift check: high gain after the LG fall: gain moves 0\.3"):
        mode.measure(tmp_path, vdd=VDD)


def test_slow_low_gain_fails(tmp_path):
    # With tau = 30 ns the low gain is still 0.8 dB away and moving at the fall.
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN, tau_up=30e-9))
    with pytest.raises(MeasurementError, match=r"^drift check: low gain: gain moves"):
        mode.measure(tmp_path, vdd=VDD)


def test_small_drift_passes(tmp_path):
    # 0.05 dB over the last 20 ns of the final window is within the limit.
    def gain(t):
        return switched_gain(UP, DOWN)(t) + 0.05 * np.clip((t - 280e-9) / 20e-9, 0, 1)

    write_mode(tmp_path, END, EDGES, gain)
    figures = mode.measure(tmp_path, vdd=VDD)
    assert figures["gain_hg2_db"] == pytest.approx(15 + 0.05 * 0.75, abs=0.005)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="mode_tran.dat: file not found"):
        mode.measure(tmp_path, vdd=VDD)


def test_garbled_file(tmp_path):
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN))
    path = tmp_path / "mode_tran.dat"
    lines = path.read_text().split("\n")
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="line 1001: field .* not a number"):
        mode.measure(tmp_path, vdd=VDD)


def test_missing_column(tmp_path):
    t = time_grid(END)
    write_wrdata(tmp_path / "mode_tran.dat", "time", t,
                 {"src": np.sin(t), "out": np.sin(t)}, digits=9)
    with pytest.raises(MeasurementError, match="column 'lg' missing"):
        mode.measure(tmp_path, vdd=VDD)


def test_frequency_scale_refused(tmp_path):
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN))
    path = tmp_path / "mode_tran.dat"
    path.write_text(path.read_text().replace("time", "frequency", 1))
    with pytest.raises(MeasurementError, match="scale is 'frequency', not time"):
        mode.measure(tmp_path, vdd=VDD)


def test_coarse_steps_fail(tmp_path):
    # 20 ps steps are coarser than a tenth of the 182 ps tone period.
    t = np.arange(0, END + 1e-12, 20e-12)
    w = 2 * np.pi * 5.5e9
    lg = np.where((t > UP) & (t < DOWN), VDD, 0.0)
    write_wrdata(tmp_path / "mode_tran.dat", "time", t,
                 {"src": np.sin(w * t), "out": np.sin(w * t), "lg": lg}, digits=9)
    with pytest.raises(MeasurementError, match="time step of 20.0 ps .* coarser"):
        mode.measure(tmp_path, vdd=VDD)


def test_bad_vdd(tmp_path):
    write_mode(tmp_path, END, EDGES, switched_gain(UP, DOWN))
    with pytest.raises(MeasurementError, match="not positive"):
        mode.measure(tmp_path, vdd=0)


# Behavioural switch in ngspice. The gain amplitude follows LG through a 2 ns
# RC, from 15 dB (5.6234) down to 3 dB (1.4125).
A_HG, A_LG = 10 ** 0.75, 10 ** 0.15
DECK = f"""* Behavioural stand-in for the mode bench
vs s 0 dc 0 sin(0 6.3246m 5.5g)
vlg lg 0 dc 0 pulse(0 1.2 100n 20p 20p 100n 1u)
rc lg c 2k
cc c 0 1p
bout o 0 v = v(s) * 0.5 * ({A_HG:.9f} - {A_HG - A_LG:.9f} * v(c) / 1.2)
rl o 0 50
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 300n 0 4p
let src = v(s)
let out = v(o)
wrdata mode_tran.dat src out lg
.endc
.end
"""


def test_ngspice_bench(tmp_path):
    run_deck("mode_bench.sp", tmp_path, ["mode_tran.dat"], text=DECK)
    figures = mode.measure(tmp_path, vdd=VDD)
    assert figures["gain_hg_db"] == pytest.approx(15, abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(3, abs=0.01)
    assert figures["mode_step_db"] == pytest.approx(12, abs=0.01)
    assert figures["gain_hg2_db"] == pytest.approx(15, abs=0.01)

    # The amplitude is within 1 dB of A_LG once (A_HG - A_LG) e^(-t/tau) is
    # A_LG (10^0.05 - 1), and within 1 dB of A_HG once it is A_HG (1 - 10^-0.05).
    tau = 2e-9
    settle_lg = tau * np.log((A_HG - A_LG) / (A_LG * (10 ** 0.05 - 1))) * 1e9
    settle_hg = tau * np.log((A_HG - A_LG) / (A_HG * (1 - 10 ** -0.05))) * 1e9
    assert settle_lg == pytest.approx(6.39, abs=0.01)
    assert settle_hg == pytest.approx(3.86, abs=0.01)
    assert figures["settle_lg_ns"] == pytest.approx(settle_lg, abs=0.03)
    assert figures["settle_hg_ns"] == pytest.approx(settle_hg, abs=0.03)


def write_lp(folder, t_end, lp_edges, gain_db, pre=lambda t: np.zeros_like(t)):
    """mode_lp_tran.dat: write_mode's file with the select column named lp, and PRE."""
    write_mode(folder, t_end, lp_edges, gain_db, pre=pre)
    text = (folder / "mode_tran.dat").read_text()
    header, rest = text.split("\n", 1)
    (folder / mode.LP_FILE).write_text(header.replace(" lg", " lp") + "\n" + rest)
    (folder / "mode_tran.dat").unlink()
    return folder


LP_UP, LP_DOWN, LP_END = 30e-9, 150e-9, 270e-9


def test_lp_switch(tmp_path):
    # 16 dB in full power, 14 dB in LP with tau = 5 ns, back with tau = 4 ns.
    # From 2 dB away the gain is within 1 dB after tau ln 2.
    write_lp(tmp_path, LP_END, [(LP_UP, LP_DOWN)],
             switched_gain(LP_UP, LP_DOWN, 16.0, 14.0, tau_up=5e-9, tau_down=4e-9))
    figures = mode.measure_lp(tmp_path, vdd=VDD)
    assert list(figures) == ["gain_fp_db", "gain_lp_db", "lp_step_db", "gain_fp2_db",
                             "settle_lp_ns", "settle_fp_ns", "settle_ns"]
    assert figures["gain_fp_db"] == pytest.approx(16, abs=0.01)
    assert figures["gain_lp_db"] == pytest.approx(14, abs=0.01)
    assert figures["lp_step_db"] == pytest.approx(2, abs=0.01)
    assert figures["gain_fp2_db"] == pytest.approx(16, abs=0.01)
    assert figures["settle_lp_ns"] == pytest.approx(5 * np.log(2) - 0.01, abs=0.05)
    assert figures["settle_fp_ns"] == pytest.approx(4 * np.log(2) - 0.01, abs=0.05)
    assert figures["settle_ns"] == figures["settle_lp_ns"]


def test_lp_dip_sets_settling(tmp_path):
    # A 3 dB dip for 12 ns after the LP fall, as while BOOST runs: the gain is
    # back within 1 dB only when the dip ends.
    base = switched_gain(LP_UP, LP_DOWN, 16.0, 14.0, tau_up=1e-15, tau_down=1e-15)

    def gain(t):
        return base(t) - 3.0 * ((t >= LP_DOWN) & (t < LP_DOWN + 12e-9))

    write_lp(tmp_path, LP_END, [(LP_UP, LP_DOWN)], gain)
    figures = mode.measure_lp(tmp_path, vdd=VDD)
    assert figures["settle_fp_ns"] == pytest.approx(12, abs=0.2)
    assert figures["settle_ns"] == figures["settle_fp_ns"]


def test_lp_window_too_short(tmp_path):
    write_lp(tmp_path, 200e-9, [(LP_UP, 130e-9)], switched_gain(LP_UP, 130e-9, 16.0, 14.0))
    with pytest.raises(MeasurementError, match="LP: window .* lasts 100.0.. ns, shorter than 110"):
        mode.measure_lp(tmp_path, vdd=VDD)


@pytest.mark.parametrize("edge, what", [(LP_UP, "LP"), (LP_DOWN, "full power after the LP fall")])
def test_lp_precharge_in_drift_span_fails(tmp_path, edge, what):
    # PRE for 105 ns after one LP edge, into the last 20 ns of its window: the
    # gain is flat, and the run fails on PRE instead of passing a short window.
    write_lp(tmp_path, LP_END, [(LP_UP, LP_DOWN)], switched_gain(LP_UP, LP_DOWN, 16.0, 14.0),
             pre=lambda t: VDD * ((t > edge) & (t < edge + 105e-9)))
    with pytest.raises(MeasurementError, match=f"precharge check: {what}: pre reaches 1.2 V"):
        mode.measure_lp(tmp_path, vdd=VDD)


def test_lp_needs_precharge_column(tmp_path):
    write_lp(tmp_path, LP_END, [(LP_UP, LP_DOWN)], switched_gain(LP_UP, LP_DOWN), pre=None)
    with pytest.raises(MeasurementError, match="pre"):
        mode.measure_lp(tmp_path, vdd=VDD)


def test_lp_needs_its_column(tmp_path):
    write_mode(tmp_path, LP_END, [(LP_UP, LP_DOWN)], switched_gain(LP_UP, LP_DOWN))
    (tmp_path / "mode_tran.dat").rename(tmp_path / mode.LP_FILE)
    with pytest.raises(MeasurementError, match="lp"):
        mode.measure_lp(tmp_path, vdd=VDD)
