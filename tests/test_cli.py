"""Command-line behaviour of the measurement modules."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import noise_file, switched_gain, sweep_files, write_mode, write_startup
from gracewake import mode, noise, sparam, startup, wake

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def garble(path):
    lines = path.read_text().split("\n")
    fields = lines[4].split()
    fields[1] = fields[1][:5] + "q" + fields[1][6:]
    lines[4] = " " + "  ".join(fields)
    path.write_text("\n".join(lines))


def truncate(path):
    raw = path.read_bytes()
    cut = int(len(raw) * 0.6)
    if raw[cut - 1:cut] == b"\n":
        cut += 3
    path.write_bytes(raw[:cut])


def missing(path):
    path.unlink()


@pytest.fixture
def sparam_dir(tmp_path):
    freq = np.round(np.arange(1, 602) * 50e6)
    n = freq.size
    return sweep_files(tmp_path, freq, np.full(n, 0.1 + 0j), np.full(n, 4.0 + 0j),
                       np.full(n, 0.01 + 0j), np.full(n, 0.2 + 0j))


@pytest.fixture
def noise_dir(tmp_path):
    for name in ("noise.dat", "noise_lg.dat"):
        noise_file(tmp_path / name, np.arange(49, 62) * 1e8, np.full(13, 2.0), {"q1": 1.0})
    return tmp_path


@pytest.fixture
def wake_copy(wake_dir, tmp_path):
    for name in ("wake_tran.dat", "wake_ac.dat", "wake_op.dat"):
        shutil.copy(wake_dir / name, tmp_path / name)
    return tmp_path


@pytest.fixture
def startup_dir(tmp_path):
    return write_startup(tmp_path)


@pytest.fixture
def mode_dir(tmp_path):
    return write_mode(tmp_path, 300e-9, [(100e-9, 200e-9)], switched_gain(100e-9, 200e-9))


TONE = ["--tone-start", "50e-9"]
VDD = ["--vdd", "1.2"]
CASES = [
    # Module, fixture, file, breakage, message, options
    (sparam, "sparam_dir", "sp1.dat", garble, "sp1.dat: line 5: field .* not a number", []),
    (sparam, "sparam_dir", "sp2.dat", truncate, "sp2.dat: truncated", []),
    (sparam, "sparam_dir", "sp2.dat", missing, "sp2.dat: file not found", []),
    (sparam, "sparam_dir", "sp1_lg.dat", garble, "sp1_lg.dat: line 5: field .* not a number",
     []),
    (sparam, "sparam_dir", "sp2_lg.dat", truncate, "sp2_lg.dat: truncated", []),
    (sparam, "sparam_dir", "sp1_lg.dat", missing, "sp1_lg.dat: file not found", []),
    (noise, "noise_dir", "noise.dat", garble, "noise.dat: line 5: field .* not a number", []),
    (noise, "noise_dir", "noise.dat", truncate, "noise.dat: truncated", []),
    (noise, "noise_dir", "noise.dat", missing, "noise.dat: file not found", []),
    (noise, "noise_dir", "noise_lg.dat", garble, "noise_lg.dat: line 5: field .* not a number",
     []),
    (noise, "noise_dir", "noise_lg.dat", truncate, "noise_lg.dat: truncated", []),
    (noise, "noise_dir", "noise_lg.dat", missing, "noise_lg.dat: file not found", []),
    (wake, "wake_copy", "wake_tran.dat", garble, "wake_tran.dat: line 5: field", ["--vdd", "1.2"]),
    (wake, "wake_copy", "wake_ac.dat", truncate, "wake_ac.dat: truncated", ["--vdd", "1.2"]),
    (wake, "wake_copy", "wake_op.dat", missing, "wake_op.dat: file not found", ["--vdd", "1.2"]),
    (startup, "startup_dir", "startup_tran.dat", garble, "startup_tran.dat: line 5: field", TONE),
    (startup, "startup_dir", "startup_tran.dat", truncate, "startup_tran.dat: truncated", TONE),
    (startup, "startup_dir", "startup_tran.dat", missing, "startup_tran.dat: file not found", TONE),
    (mode, "mode_dir", "mode_tran.dat", garble, "mode_tran.dat: line 5: field", VDD),
    (mode, "mode_dir", "mode_tran.dat", truncate, "mode_tran.dat: truncated", VDD),
    (mode, "mode_dir", "mode_tran.dat", missing, "mode_tran.dat: file not found", VDD),
]


def check_refusal(capsys, code, pattern):
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.endswith("\n") and err.count("\n") == 1, err
    assert re.search(pattern, err), err


@pytest.mark.parametrize(
    "module, folder, name, breakage, pattern, options", CASES,
    ids=[f"{c[0].__name__.split('.')[-1]}-{c[4].split(':')[0]}-{c[3].__name__}" for c in CASES],
)
def test_broken_input(request, capsys, module, folder, name, breakage, pattern, options):
    path = request.getfixturevalue(folder)

    # Intact input first
    module.main([str(path), *options])
    out, _ = capsys.readouterr()
    assert out and all(FIGURE.match(line) for line in out.splitlines())

    # Then broken
    breakage(path / name)
    check_refusal(capsys, module.main([str(path), *options]), pattern)


def test_failed_check_prints_no_figure(capsys, wake_copy):
    (wake_copy / "wake_op.dat").write_text(" g g pre\n 6.05e-01 6.05e-01 1.2e+00\n")
    check_refusal(capsys, wake.main([str(wake_copy), "--vdd", "1.2"]),
                  r"^gracewake.wake: error: gate check: g at the end of window 1 600.0.. mV is -5.0.. mV")


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    check_refusal(capsys, sparam.main([]), "no run folder")


def test_no_vdd(capsys, monkeypatch, wake_copy):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    check_refusal(capsys, wake.main([str(wake_copy)]), "--vdd not given")


def test_mode_no_vdd(capsys, monkeypatch, mode_dir):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    check_refusal(capsys, mode.main([str(mode_dir)]), "--vdd not given")


def test_mode_failed_check_prints_no_figure(capsys, mode_dir):
    # The same file read with a 3 V supply sees LG stay below vdd/2.
    check_refusal(capsys, mode.main([str(mode_dir), "--vdd", "3"]),
                  r"^gracewake.mode: error: lg crosses vdd/2 = 1.5 V upward 0")


def test_bad_option(capsys, sparam_dir):
    check_refusal(capsys, sparam.main([str(sparam_dir), "--band", "5e9"]), "usage")


def test_bad_group(capsys, noise_dir):
    check_refusal(capsys, noise.main([str(noise_dir), "--group", "nothing"]), "NAME=SUBSTRING")


def test_roles(capsys, pad_core_dirs):
    args = ["--file", "noise.raw", "--group", "shunt=xin.,xout.,x1.,x11.",
            "--role", "series=model:rseries"]
    for folder in pad_core_dirs.values():
        assert noise.main([str(folder), *args]) == 0
        out, err = capsys.readouterr()
        assert err == ""
        assert [line.split()[0] for line in out.splitlines()] == [
            "nf_max_db", "nf_db", "f_shunt_5g0", "f_shunt_5g5", "f_shunt_6g0",
            "f_series_5g0", "f_series_5g5", "f_series_6g0", "lg_nf_max_db"]


@pytest.mark.parametrize("args, pattern", [
    (["--role", "m1=gate:g"], "unknown condition 'gate'"),
    (["--role", "m1=g:g"], "cells.spice: file not found"),
    (["--group", "m1=q1", "--role", "m1=g:g"], "names repeat: m1, m1"),
], ids=["key", "cells", "names"])
def test_bad_role(capsys, noise_dir, args, pattern):
    check_refusal(capsys, noise.main([str(noise_dir), *args]), pattern)


def run_module(name, args, env):
    return subprocess.run([sys.executable, "-m", f"gracewake.{name}", *args],
                          capture_output=True, text=True, env={**os.environ, **env}, timeout=60)


def test_entry_points(pad_dir, wake_dir, mode_dir, tmp_path):
    # Settings from the environment
    env = {"SIGNOFF_DIR": str(pad_dir), "SIGNOFF_VDD": "1.2"}

    # S-parameters
    proc = run_module("sparam", [], env)
    assert proc.returncode == 0 and proc.stderr == ""
    got = dict(FIGURE.match(line).groups() for line in proc.stdout.splitlines())
    assert list(got) == ["s21_min_db", "s11_max_db", "s12_db", "s21_db", "s11_5g0_db",
                         "s11_6g0_db", "s22_max_db", "k_min", "delta_max", "s22_5g0_db",
                         "s22_5g5_db", "s22_6g0_db", "lg_s21_db", "lg_step_db",
                         "lg_s11_max_db", "lg_s22_max_db", "lg_k_min", "lg_delta_max"]
    assert float(got["s21_db"]) == pytest.approx(-6.0206, abs=1e-3)

    # Noise
    proc = run_module("noise", ["--group", "shunt=rp,nothing"], env)
    assert proc.returncode == 0
    assert [line.split()[0] for line in proc.stdout.splitlines()] == [
        "nf_max_db", "nf_db", "f_shunt_5g0", "f_shunt_5g5", "f_shunt_6g0", "lg_nf_max_db"]

    # Noise from the rawfiles, as the sign-off runs it
    proc = run_module("noise", ["--file", "noise.raw", "--group", "series=rser"], env)
    assert proc.returncode == 0 and proc.stderr == ""
    got = dict(FIGURE.match(line).groups() for line in proc.stdout.splitlines())
    assert float(got["lg_nf_max_db"]) == pytest.approx(6.0206, abs=0.02)

    # Wake-up
    proc = run_module("wake", [str(wake_dir)], env)
    assert proc.returncode == 0
    assert [line.split()[0] for line in proc.stdout.splitlines()] == [
        "gain_db", "wake_ns", "wake1_ns", "gain_ss_db", "g_peak_mv"]

    # Gain modes
    proc = run_module("mode", [str(mode_dir)], env)
    assert proc.returncode == 0 and proc.stderr == ""
    got = dict(FIGURE.match(line).groups() for line in proc.stdout.splitlines())
    assert list(got) == ["gain_hg_db", "gain_lg_db", "mode_step_db", "gain_hg2_db",
                         "settle_lg_ns", "settle_hg_ns", "settle_ns"]
    assert float(got["mode_step_db"]) == pytest.approx(12, abs=0.01)

    # Start-up without its file
    proc = run_module("startup", [str(tmp_path)], dict(env, SIGNOFF_RAMP_US="0"))
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and "startup_tran.dat: file not found" in proc.stderr

    # Without a ramp or --tone-start the tone start is unknown.
    proc = run_module("startup", [str(tmp_path)], env)
    assert proc.returncode != 0 and proc.stdout == ""
    assert "SIGNOFF_RAMP_US is not set" in proc.stderr
