"""ESD drive figures against synthetic tones with half-wave diode currents."""

import numpy as np
import pytest

from conftest import FREQ, time_grid, write_wrdata
from gracewake import MeasurementError, esd

END = 40e-9


def emf(pin_dbm):
    """Peak EMF for pin_dbm available from 50 ohm."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def write_drive(folder, pin_dbm=-10.0, gain_db=lambda t: np.full_like(t, 3.0), vss_peak=20e-6,
                vdd_peak=0.0):
    """esd_tran.dat of a matched input, a gain of gain_db(t) and half-wave diode currents.

    The VSS diode conducts on the negative half of the pad's swing and the VDD
    diode on the positive half, each as a half sine of the given peak.
    """
    folder.mkdir(exist_ok=True)
    t = time_grid(END, seed=5)
    phase = 2 * np.pi * FREQ * t
    amplitude = emf(pin_dbm)
    write_wrdata(folder / esd.FILE, "time", t, {
        "src": amplitude * np.cos(phase),
        "rfin": 0.5 * amplitude * np.cos(phase),
        "out": 0.5 * amplitude * 10 ** (gain_db(t) / 20) * np.cos(phase - 1.3),
        "ivdd": vdd_peak * np.maximum(np.cos(phase), 0),
        "ivss": vss_peak * np.maximum(-np.cos(phase), 0),
    }, digits=9)
    return folder


def test_known_tone(tmp_path):
    # -10 dBm is a 0.2 V EMF, so 2 mA flows into the matched pad. A half sine of
    # 20 uA has a mean of 20/pi uA and a fundamental of 10 uA, 0.5 % of 2 mA.
    figures = esd.measure(write_drive(tmp_path))
    assert figures["pin_dbm"] == pytest.approx(-10, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(3, abs=1e-3)
    # interpolating the uneven steps leaves about 0.02 dB of ripple on the envelope
    assert figures["gain_drift_db"] < 0.03
    assert figures["esd_vss_dc_ua"] == pytest.approx(20 / np.pi, rel=2e-3)
    assert figures["esd_vdd_dc_ua"] == 0
    assert figures["esd_vss_peak_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["esd_share_pct"] == pytest.approx(0.5, rel=2e-3)


def test_both_diodes_add_in_the_share(tmp_path):
    # Each half sine of 20 uA adds 10 uA in phase with the pad's swing.
    figures = esd.measure(write_drive(tmp_path, vdd_peak=20e-6))
    assert figures["esd_vdd_dc_ua"] == pytest.approx(20 / np.pi, rel=2e-3)
    assert figures["esd_share_pct"] == pytest.approx(1.0, rel=2e-3)


def test_drifting_gain_refused(tmp_path):
    # 0.5 dB over the last 20 ns
    write_drive(tmp_path, gain_db=lambda t: 3.0 - 0.5 * np.clip((t - 20e-9) / 20e-9, 0, 1))
    with pytest.raises(MeasurementError, match="drift check"):
        esd.measure(tmp_path)


def test_sweep(tmp_path):
    # The rectified current passes 1 uA halfway, in log, between 0.1 uA at -10 dBm
    # and 10 uA at 0 dBm, so at -5 dBm. The gain falls from 3.0 dB to 2.0 dB at
    # 0.8 of the way from 2.8 dB at -10 dBm to 1.8 dB at 0 dBm, so at -2 dBm.
    for name, pin, gain, dc in (("a", 0.0, 1.8, 10.0), ("b", -20.0, 3.0, 0.01),
                                ("c", -10.0, 2.8, 0.1)):
        write_drive(tmp_path / name, pin, lambda t, g=gain: np.full_like(t, g),
                    vss_peak=dc * np.pi * 1e-6)
    rows, points = esd.sweep(tmp_path)
    assert [round(row["pin_dbm"]) for row in rows] == [-20, -10, 0]
    assert points["esd_onset_dbm"] == pytest.approx(-5, abs=0.01)
    assert points["p1db_dbm"] == pytest.approx(-2, abs=0.01)


def test_points_outside_the_sweep():
    levels = np.array([-20.0, -10.0, 0.0])
    assert esd.onset(levels, np.array([0.01, 0.1, 0.5])) is None
    assert esd.compression(levels, np.array([3.0, 2.9, 2.5])) is None
    with pytest.raises(MeasurementError, match="lowest level"):
        esd.onset(levels, np.array([2.0, 5.0, 9.0]))


def test_sweep_needs_two_runs(tmp_path):
    write_drive(tmp_path / "a")
    with pytest.raises(MeasurementError, match="a sweep needs two"):
        esd.sweep(tmp_path)
