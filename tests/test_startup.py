"""Start-up measurement on synthetic supply-ramp transients."""

import numpy as np
import pytest

from conftest import VDD, write_startup
from gracewake import MeasurementError, startup


def test_clean_start(tmp_path):
    write_startup(tmp_path)
    figures = startup.measure(tmp_path, tone_start=50e-9)
    assert list(figures) == ["gain_db", "vb_start_v", "g_start_v", "gain_ss_db", "g_offset_mv"]
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["vb_start_v"] == 0 and figures["g_start_v"] == 0
    assert figures["gain_ss_db"] == pytest.approx(14.0, abs=1e-9)
    assert figures["g_offset_mv"] == pytest.approx(0.0, abs=0.05)


def test_gain_is_the_settled_one(tmp_path):
    # 9 dB until 250 ns and 14 dB after, so the last 20 ns decide.
    write_startup(tmp_path, gain_db=lambda t: np.where(t < 250e-9, 9.0, 14.0))
    assert startup.measure(tmp_path, tone_start=50e-9)["gain_db"] == pytest.approx(14.0, abs=0.01)


def test_bias_up_at_zero_fails(tmp_path):
    write_startup(tmp_path, bias_at_zero=0.3)
    with pytest.raises(MeasurementError, match=r"start check: vb is 300\.000 mV.*g is 300\.000 mV"):
        startup.measure(tmp_path, tone_start=50e-9)


def test_short_tone_fails(tmp_path):
    write_startup(tmp_path, tone_start=300e-9)
    with pytest.raises(MeasurementError, match=r"tone check: 100\.000 ns of data .* need 110 ns"):
        startup.measure(tmp_path, tone_start=300e-9)


def test_late_precharge_fails(tmp_path):
    # A tone window cut so short that PRE falls inside its last 100 ns: the gain
    # is flat, and the run fails on PRE rather than passing.
    write_startup(tmp_path, pre=lambda t: VDD * ((t > 5e-9) & (t < 320e-9)))
    with pytest.raises(MeasurementError, match=r"precharge check: pre reaches 1\.2 V in the last 100 ns"):
        startup.measure(tmp_path, tone_start=50e-9)


def test_drift_fails(tmp_path):
    write_startup(tmp_path, gain_db=lambda t: 14.0 - 0.5 * np.clip((t - 300e-9) / 100e-9, 0, 1))
    with pytest.raises(MeasurementError, match=r"drift check: start-up: gain moves 0\.5"):
        startup.measure(tmp_path, tone_start=50e-9)


def test_tone_start_must_be_right(tmp_path):
    # The tone starts at 50 ns, and a claimed start at 0 meets silence.
    write_startup(tmp_path)
    with pytest.raises(MeasurementError, match="no tone on src"):
        startup.measure(tmp_path, tone_start=0.0)


def test_settled_under_ac_gain_fails(tmp_path):
    # Settled and flat, but 1 dB under the deck's own AC gain, as a bias stuck at
    # a wrong point would leave it.
    write_startup(tmp_path, gain_ss=15.0)
    with pytest.raises(MeasurementError,
                       match=r"small-signal check: final gain 14\.000 dB is -1\.000 dB"):
        startup.measure(tmp_path, tone_start=50e-9)


def test_small_offset_from_ac_gain_passes(tmp_path):
    write_startup(tmp_path, gain_ss=14.2)
    assert startup.measure(tmp_path, tone_start=50e-9)["gain_ss_db"] == pytest.approx(14.2)


def test_gate_off_its_operating_point_fails(tmp_path):
    # The gate ends at 0.6 V against an operating point of 0.605 V.
    write_startup(tmp_path, g_op=0.605)
    with pytest.raises(MeasurementError, match=r"gate check: g at the end 600\.0.. mV is -5\.0.. mV"):
        startup.measure(tmp_path, tone_start=50e-9)


@pytest.mark.parametrize("name", ["startup_op.dat", "startup_ac.dat"])
def test_missing_op_or_ac_fails(tmp_path, name):
    write_startup(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name}: file not found"):
        startup.measure(tmp_path, tone_start=50e-9)
