"""Shared helpers for ngspice decks and synthetic bench data."""

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
FREQ = 5.5e9
VDD = 1.2
TONE = 6.3246e-3  # -40 dBm peak EMF


def run_deck(name: str, folder: Path, outputs: list[str], replace=(), text=None) -> Path:
    """Run a deck from tests/cases, or the given text, in folder and check its outputs."""
    if text is None:
        text = (CASES / name).read_text()
    for old, new in replace:
        assert old in text, f"{old!r} not in {name}"
        text = text.replace(old, new)
    (folder / name).write_text(text)
    proc = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    for out in outputs:
        assert (folder / out).is_file(), f"ngspice did not write {out}"
    return folder


def write_wrdata(path: Path, scale_name: str, scale, columns: dict, digits: int = 15) -> Path:
    """Write a table as wrdata does under wr_vecnames and wr_singlescale.

    A complex column takes two fields of the same name. The mantissa gets
    digits decimals, where ngspice itself writes 8.
    """
    names, cols = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    data = np.column_stack(cols)
    row = " " + " ".join([f"%.{digits}e"] * len(cols)) + " \n"
    with open(path, "w") as stream:
        stream.write("".join(f" {n:<15s}" for n in names) + "\n")
        stream.write((row * len(data)) % tuple(data.ravel()))
    return path


def sweep_files(folder: Path, freq, s11, s21, s12, s22, modes=("", "_lg")) -> Path:
    """Write sp1.dat and sp2.dat of a two-port driven by unequal sources.

    The same two-port goes into each mode's pair of files, by default both
    high gain (sp1.dat) and low gain (sp1_lg.dat).
    """
    src1 = 0.7 * np.exp(0.3j) * np.ones(len(freq))
    src2 = 1.3 * np.exp(-0.5j) * np.ones(len(freq))
    for mode in modes:
        write_wrdata(folder / f"sp1{mode}.dat", "frequency", freq,
                     {"src": src1, "p1": src1 * (1 + s11) / 2, "p2": src1 * s21 / 2})
        write_wrdata(folder / f"sp2{mode}.dat", "frequency", freq,
                     {"src": src2, "p1": src2 * s12 / 2, "p2": src2 * (1 + s22) / 2})
    return folder


def time_grid(t_end: float, seed: int = 1) -> np.ndarray:
    """Uneven time steps of 2 to 6 ps from 0 to t_end, as a simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 6e-12, int(t_end / 3.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


def pulses(t: np.ndarray, edges, high: float = VDD, edge: float = 20e-12) -> np.ndarray:
    """Pulses from 0 to high with 20 ps linear edges.

    Each pulse is a (rise, fall) pair, where a fall of None keeps it high.
    """
    v = np.zeros_like(t)
    for rise, fall in edges:
        up = np.clip((t - rise) / edge, 0, 1)
        down = np.clip((t - fall) / edge, 0, 1) if fall is not None else 0.0
        v += high * (up - down)
    return v


def write_wake(
    folder: Path,
    t_end: float,
    en_edges,
    gain_db,
    pre=None,
    g_offset: float = 0.0,
    gain_ss: float = 15.0,
    g_op: float = 0.6,
    g_level=None,
) -> Path:
    """Write wake_tran.dat, wake_ac.dat and wake_op.dat of a synthetic wake-up.

    The transducer gain follows gain_db(t) and the precharge follows pre(t),
    which is low by default. The gate carries a 3 mV tone on g_level(t), or on
    g_op + g_offset when no g_level is given.
    """
    t = time_grid(t_end)
    w = 2 * np.pi * FREQ
    src = TONE * np.cos(w * t + 0.3)
    out = 0.5 * TONE * 10 ** (gain_db(t) / 20) * np.cos(w * t + 0.3 + 1.1)
    bias = g_level(t) if g_level is not None else g_op + g_offset
    g = bias + 3e-3 * np.cos(w * t + 2.0)
    write_wrdata(folder / "wake_tran.dat", "time", t, {
        "src": src,
        "out": out,
        "en": pulses(t, en_edges),
        "g": g,
        "pre": pre(t) if pre is not None else np.zeros_like(t),
    }, digits=9)
    ac_out = 0.5 * 10 ** (gain_ss / 20) * np.exp(-0.7j)
    write_wrdata(folder / "wake_ac.dat", "frequency", [5.4e9, FREQ, 5.6e9],
                 {"src": np.ones(3, complex), "out": np.full(3, ac_out)})
    (folder / "wake_op.dat").write_text(
        f" g               g               pre            \n"
        f" {g_op:.8e}  {g_op:.8e}  {VDD:.8e} \n"
    )
    return folder


def precharged_gain(rises, falls, pre_times, finals, low=10.0, off=-40.0):
    """Gain in dB for EN-high windows with a precharge phase.

    The gain is off while EN is low. In window n it is low for pre_times[n]
    after EN rises and finals[n] after that.
    """

    def gain(t):
        out = np.full_like(t, off)
        for n, rise in enumerate(rises):
            fall = falls[n] if falls[n] is not None else np.inf
            out = np.where((t >= rise) & (t < fall), low, out)
            out = np.where((t >= rise + pre_times[n]) & (t < fall), finals[n], out)
        return out

    return gain


def write_startup(
    folder: Path,
    t_end: float = 400e-9,
    tone_start: float = 50e-9,
    gain_db=lambda t: np.full_like(t, 14.0),
    bias_at_zero: float = 0.0,
    g_op: float = 0.6,
    vb_op: float = 0.7,
    gain_ss: float = 14.0,
    pre=None,
) -> Path:
    """Write startup_tran.dat, startup_op.dat and startup_ac.dat of a synthetic start-up.

    The supply ramps from 0 to 1.2 V in 10 ns and vb and g follow it, starting
    from bias_at_zero. The tone starts at tone_start. The gate ends at 0.6 V,
    whatever g_op the operating point is given. The precharge follows pre(t),
    which is low by default.
    """
    t = time_grid(t_end, seed=2)
    ramp = np.clip(t / 10e-9, 0, 1)
    w = 2 * np.pi * FREQ
    tone = np.where(t >= tone_start, TONE * np.sin(w * (t - tone_start)), 0.0)
    out = 0.5 * 10 ** (gain_db(t) / 20) * np.where(
        t >= tone_start, TONE * np.sin(w * (t - tone_start) - 0.9), 0.0)
    write_wrdata(folder / "startup_tran.dat", "time", t, {
        "src": tone,
        "out": out,
        "g": bias_at_zero + (0.6 - bias_at_zero) * ramp + 2e-3 * tone / TONE,
        "vb": bias_at_zero + (0.7 - bias_at_zero) * ramp,
        "supply": VDD * ramp,
        "pre": pre(t) if pre is not None else np.zeros_like(t),
    }, digits=9)
    (folder / "startup_op.dat").write_text(
        f" g               g               vb             \n"
        f" {g_op:.8e}  {g_op:.8e}  {vb_op:.8e} \n"
    )
    ac_out = 0.5 * 10 ** (gain_ss / 20) * np.exp(-0.9j)
    write_wrdata(folder / "startup_ac.dat", "frequency", [FREQ],
                 {"src": np.ones(1, complex), "out": np.full(1, ac_out)})
    return folder


def write_mode(
    folder: Path,
    t_end: float,
    lg_edges,
    gain_db,
    start_high: bool = False,
    pre=None,
) -> Path:
    """Write mode_tran.dat of a synthetic gain switch.

    LG follows lg_edges as in pulses(), inverted when start_high is set, and
    the transducer gain follows gain_db(t). Where pre(t) is given, the file
    carries the precharge too.
    """
    t = time_grid(t_end, seed=4)
    w = 2 * np.pi * FREQ
    lg = pulses(t, lg_edges)
    if start_high:
        lg = VDD - lg
    columns = {
        "src": TONE * np.sin(w * t),
        "out": 0.5 * TONE * 10 ** (gain_db(t) / 20) * np.sin(w * t - 2.2),
        "lg": lg,
    }
    if pre is not None:
        columns["pre"] = pre(t)
    write_wrdata(folder / "mode_tran.dat", "time", t, columns, digits=9)
    return folder


def switched_gain(t_up, t_down, high=15.0, low=3.0, tau_up=2e-9, tau_down=3e-9, high2=None):
    """Gain in dB that settles exponentially after each LG edge.

    The gain is high before t_up, moves to low with time constant tau_up and
    returns to high2 (default high) with tau_down after t_down.
    """
    high2 = high if high2 is None else high2

    def gain(t):
        after_up = np.clip(t - t_up, 0, None)
        after_down = np.clip(t - t_down, 0, None)
        switched = low + (high - low) * np.exp(-after_up / tau_up)
        back = high2 + (low - high2) * np.exp(-after_down / tau_down)
        return np.where(t < t_up, high, np.where(t < t_down, switched, back))

    return gain


def noise_file(path: Path, freq, nf_db, shares: dict, extra: dict | None = None,
               t0: float = 290.0, rs: float = 50.0) -> Path:
    """Write noise.dat with the given NF and device shares of the output power.

    Every device also gets _thermal and _1overf source columns.
    """
    k = 1.380649e-23
    freq = np.asarray(freq, dtype=float)
    excess = 10 ** (np.asarray(nf_db) / 10) - 1
    inoise = np.sqrt(excess * 4 * k * t0 * rs)
    onoise = 1e-8 * np.ones_like(freq)

    columns = {"inoise_spectrum": inoise}
    for device, share in shares.items():
        total = onoise * np.sqrt(share)
        columns[f"onoise_{device}"] = total
        columns[f"onoise_{device}_thermal"] = total * np.sqrt(0.75)
        columns[f"onoise_{device}_1overf"] = total * np.sqrt(0.25)
    columns.update(extra or {})
    columns["onoise_spectrum"] = onoise
    return write_wrdata(path, "frequency", freq, columns)


PAD_OUTPUTS = ["noise.dat", "noise.raw", "sp1.dat", "sp2.dat"]

# A matched pi pad of voltage ratio 5 (13.98 dB) in place of the ratio 2 pad
PAD_5 = [("rp1 a 0 150", "rp1 a 0 75"), ("rser a b 37.5", "rser a b 120"),
         ("rp2 b 0 150", "rp2 b 0 75")]


def low_gain(names):
    """Each output's low-gain name, for example sp1.dat gives sp1_lg.dat."""
    return [name.replace(".", "_lg.", 1) for name in names]


def run_modes(name: str, folder: Path, outputs: list[str], replace=(), lg_replace=()) -> Path:
    """Run a deck for the high-gain outputs, then again renamed to the low-gain ones.

    The second run takes lg_replace on top of replace, to give the low-gain
    mode another circuit.
    """
    run_deck(name, folder, outputs, replace=replace)
    renames = list(zip(outputs, low_gain(outputs)))
    return run_deck(name, folder, low_gain(outputs),
                    replace=[*replace, *renames, *lg_replace])


@pytest.fixture(scope="session")
def pad_dir(tmp_path_factory) -> Path:
    """Noise and S-parameter runs of the matched 6 dB pad at 290 K in both modes."""
    return run_modes("pad.sp", tmp_path_factory.mktemp("pad"), PAD_OUTPUTS)


@pytest.fixture(scope="session")
def pad_modes_dir(tmp_path_factory) -> Path:
    """The 6 dB pad in high gain and the 13.98 dB pad in low gain, at 290 K."""
    return run_modes("pad.sp", tmp_path_factory.mktemp("pad_modes"), PAD_OUTPUTS,
                     lg_replace=PAD_5)


# The cell files that pad_core.sp reads as its cells.spice
PAD_CORE_CELLS = {"hier": "pad_core_hier.spice", "flat": "pad_core_flat.spice"}


@pytest.fixture(scope="session")
def pad_core_dirs(tmp_path_factory) -> dict[str, Path]:
    """Noise runs of the 6 dB pad as lna_core, from a hierarchical and from a flat netlist."""
    result = {}
    for layout, cells in PAD_CORE_CELLS.items():
        folder = tmp_path_factory.mktemp(f"pad_core_{layout}")
        shutil.copy(CASES / cells, folder / "cells.spice")
        result[layout] = run_modes("pad_core.sp", folder, ["noise.raw"])
    return result


@pytest.fixture(scope="session")
def wake_dir(tmp_path_factory) -> Path:
    """Clean synthetic wake-up with EN rising at 100 ns and 60 ns of precharge."""
    folder = tmp_path_factory.mktemp("wake")
    write_wake(folder, 700e-9, [(100e-9, None)],
               precharged_gain([100e-9], [None], [60e-9], [15.0]))
    return folder
