"""Model bench: transistor block runs, the Verilog-A model's fit, and the model's own runs."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import envelope, fit, noise, rawdata, sparam, wake
from .common import MeasurementError, crossings, db20, index_of, main_frame, parser

# Paths are the project's, from the folder that the bench starts in, so that a
# patched copy of the project simulates its own netlist.
OSDI = Path("build/model/gracewake_lna.osdi")
TOP = ".include netlist/gracewake_lna.spice"
DECKS = {
    "sparam": Path("benches/sparam.sp"),
    "noise": Path("benches/noise.sp"),
    "tone": Path("benches/model/tone.sp"),
    "wake": Path("benches/model/wake.sp"),
    "twotone": Path("benches/model/twotone.sp"),
}
# gain mode and power setting: the run folder's suffix (LP high) and the file suffix
MODES = {"hg": ("", ""), "lg": ("", "_lg"), "hg_lp": ("_lp", ""), "lg_lp": ("_lp", "_lg")}
PREFIXES = {"hg": "", "lg": "lg_", "hg_lp": "lp_", "lg_lp": "lg_lp_"}
# LP high is a second run of each deck with its LP source set high, because the
# S-parameter and noise decks are sign-off benches that alter LG alone.
LP_LOW = "vlp lpsel 0 0"
LP_HIGH = "vlp lpsel 0 {vdd}"
F0 = 5.5e9
RS = 50.0
SETTLE_PERIODS = 8
TIMEOUT = 1800
# the model's own runs usually take seconds, but its two-tone run at ss_cold passed
# 600 s while the whole sign-off shared the machine
MODEL_TIMEOUT = 1800


def deck_params(path: Path) -> dict[str, float]:
    """Plain numbers of a deck's .param lines (expressions in braces are skipped)."""
    result = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
                try:
                    result[name] = float(value)
                except ValueError:
                    raise MeasurementError(f"{path}: .param {name}={value} is not a plain number")
    return result


def compose(deck: Path, title: str, header: str, netlists: list[str], lp: bool = False) -> str:
    """A bench deck with the corner's header and the given netlists in place of the top level.

    The deck's other includes name files from the project root, the folder the
    bench starts in, and are made absolute because ngspice runs elsewhere. With
    lp the deck's LP source is set high.
    """
    lines = deck.read_text().splitlines()
    if TOP not in lines:
        raise MeasurementError(f"{deck}: no '{TOP}' line to replace")
    if LP_LOW not in lines:
        raise MeasurementError(f"{deck}: no '{LP_LOW}' line for the power setting")
    body = []
    for line in lines[1:]:
        if line == TOP:
            body += [f".include {n}" for n in netlists]
            continue
        if lp and line == LP_LOW:
            line = LP_HIGH
        found = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.I)
        if found and not Path(found[1]).is_absolute():
            path = Path(found[1]).resolve()
            if not path.is_file():
                raise MeasurementError(f"{deck}: included file {found[1]} is missing")
            line = f".include {path}"
        body.append(line)
    return f"* {title}\n.include {header}\n" + "\n".join(body) + "\n"


def simulate(folder: Path, deck: str, osdi: Path | None = None, timeout: int = TIMEOUT) -> None:
    """Run deck in folder with the kit's init and one thread; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    init = (pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    extra = f"osdi '{osdi.resolve()}'\n" if osdi else ""
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init + extra)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice in {folder} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    # An aborted transient still writes the points it reached, so its message fails the run
    failed = re.search(r"^\s*error|no simulations run|simulation\(s\) aborted", output, re.I | re.M)
    if result.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed in {folder}, see run.log")


def run_deck(folder: Path, name: str, title: str, header: str, netlists: list[str],
             osdi: Path | None = None, timeout: int = TIMEOUT) -> None:
    """Deck name in both power settings, LP low in folder and LP high in folder_lp beside it."""
    for lp in (False, True):
        simulate(folder.with_name(folder.name + "_lp" * lp),
                 compose(DECKS[name], title + ", LP high" * lp, header, netlists, lp=lp),
                 osdi=osdi, timeout=timeout)


def mode_file(folder: Path, mode: str, stem: str, extension: str = ".dat") -> Path:
    """File of a mode in a deck's runs, where folder holds the LP-low run."""
    lp, suffix = MODES[mode]
    return folder.with_name(folder.name + lp) / f"{stem}{suffix}{extension}"


def gate_gain(folder: Path, params: dict[str, dict[str, float]]) -> dict[str, float]:
    """Cubic term of each mode from the single-tone levels."""
    values = deck_params(DECKS["tone"])
    f0, segment = values["f0"], values["tseg"]
    levels = sorted(k for k in values if re.fullmatch(r"level\d+", k))
    result = {}
    for mode in MODES:
        table = rawdata.read(mode_file(folder, mode, "tone"),
                             require=("v(src)", "v(rfin)", "v(rfout)"))
        time = table.scale
        gains, inputs = [], []
        for n in range(len(levels)):
            start, stop = n * segment + SETTLE_PERIODS / f0, (n + 1) * segment
            v_in = fit.tone_phasor(time, table.real("v(rfin)"), f0, start, stop)
            v_out = fit.tone_phasor(time, table.real("v(rfout)"), f0, start, stop)
            inputs.append(abs(v_in))
            gains.append(abs(v_out / v_in))
        amplitude = fit.gate_amplitude(np.array(inputs), params[mode], f0)
        _, result[mode] = fit.cubic(amplitude, np.array(gains))
    return result


def wake_fit(folder: Path, vdd: float) -> dict[str, dict[str, float]]:
    """Time constant, supply currents and reference load of each mode from the wake runs.

    The runs wake in high gain only. A low-gain mode takes the time constant of
    the high-gain mode at the same power, since LG leaves G and its bias as they
    are. The currents of every mode come from its operating points, with EN high
    and low.
    """
    f0 = deck_params(DECKS["wake"])["f0"]
    result = {}
    for mode, (_, suffix) in MODES.items():
        path = mode_file(folder, mode, "wake")
        on = rawdata.read_op(path.with_name(path.stem + "_op.dat"), ("idd", "vpin", "ipin"))
        off = rawdata.read_op(path.with_name(path.stem + "_off_op.dat"), ("idd",))
        if on["ipin"] <= 0:
            raise MeasurementError(f"{path.parent.name}/{path.stem}_op.dat: no current into IREF")
        result[mode] = {"idd_on": on["idd"], "idd_off": max(off["idd"], 0.0),
                        "r_ref": on["vpin"] / on["ipin"]}
        if suffix:
            continue
        name = f"{path.parent.name}/{path.name}"
        table = rawdata.read(path, require=("v(src)", "v(rfout)", "v(en)"))
        time = table.scale
        rise, _ = crossings(time, table.real("v(en)"), 0.5 * vdd)
        if rise.size != 1:
            raise MeasurementError(f"{name}: EN rises {rise.size} times, not once")
        start = float(rise[0])

        # 1 dB point against the small-signal gain
        final = wake.small_signal_gain(path.with_name(path.stem + "_ac.dat"), f0)
        env = envelope.gain(time, table.real("v(src)"), table.real("v(rfout)"), f0, start, time[-1])
        settle = envelope.settle_time(env, start, final, 1.0)
        if start + settle > env.time[-1] - envelope.FINAL_SPAN:
            raise MeasurementError(f"{name}: the gain is not within 1 dB of "
                                   f"{final:.3f} dB for the last 20 ns of the run")
        result[mode].update({"tau": fit.time_constant(settle), "wake": settle})
    for mode, (lp, suffix) in MODES.items():
        if suffix:
            high_gain = next(m for m, (p, s) in MODES.items() if p == lp and not s)
            result[mode]["tau"] = result[high_gain]["tau"]
    return result


def nf_at(folder: Path, f0: float) -> dict[str, float]:
    """Noise figure of each mode at f0 from a noise run."""
    result = {}
    for mode in MODES:
        data = noise.read_noise(mode_file(folder, mode, "noise", ".raw"))
        i = index_of(data.freq, f0, "noise")
        result[mode] = float(10 * np.log10(1 + noise.excess(data)[i]))
    return result


def s_at(folder: Path) -> dict[str, sparam.SParams]:
    """S-parameters of each mode."""
    result = {}
    for mode, (lp, suffix) in MODES.items():
        files = sparam.LG_FILES if suffix else sparam.FILES
        result[mode] = sparam.read_sparams(folder.with_name(folder.name + lp), files)
    return result


def s21_error(transistor: dict[str, sparam.SParams], model: dict[str, sparam.SParams]) -> float:
    """Largest |S21| difference in dB at F0 between the model and the transistors,
    over the modes of both."""
    def at(sp: sparam.SParams) -> float:
        return float(db20(sp.s21[index_of(sp.freq, F0, "S-parameters")]))

    error, _ = fit.worst_error({mode: at(sp) for mode, sp in transistor.items()},
                               {mode: at(sp) for mode, sp in model.items()})
    return error


def model_card(corner: str, params: dict[str, dict[str, float]], f0: float) -> str:
    """The fitted model as a drop-in gracewake_lna subcircuit."""
    lines = [f"* gracewake_lna model fitted at {corner}, written by python -m gracewake.model",
             ".subckt gracewake_lna RFIN RFOUT EN LG LP IREF VDD VSS",
             "nmodel RFIN RFOUT EN LG LP IREF VDD VSS gracewake_lna_fit",
             ".model gracewake_lna_fit gracewake_lna_model",
             f"+ f0={f0:.9g}"]
    for mode in MODES:
        for name, value in params[mode].items():
            lines.append(f"+ {name}_{mode}={value:.9g}")
    lines.append(".ends gracewake_lna")
    return "\n".join(lines) + "\n"


def two_tone(folder: Path, level: float | None = None) -> dict[str, float]:
    """IIP3 of each mode from the two-tone run, the worse of the two third-order lines.

    level is the EMF of each tone where the run did not use the deck's own.
    """
    values = deck_params(DECKS["twotone"])
    f1, f2 = values["f1"], values["f2"]
    level = level or values["level"]
    start, stop = values["tsettle"], values["tsettle"] + values["twindow"]
    p_in = 10 * np.log10(level**2 / (8 * RS) / 1e-3)
    result = {}
    for mode in MODES:
        table = rawdata.read(mode_file(folder, mode, "twotone"), require=("v(src)", "v(rfout)"))
        out = table.real("v(rfout)")
        lines = {f: fit.line_amplitude(table.scale, out, f, start, stop)
                 for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
        result[mode] = min(fit.iip3_dbm(p_in, lines[f1], lines[2 * f1 - f2]),
                           fit.iip3_dbm(p_in, lines[f2], lines[2 * f2 - f1]))
    return result


def env_value(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"${name} is not set: run this bench through signoff")
    return value


def measure(folder: Path, corner: str, vdd: float, header: str, netlist: str) -> dict[str, float]:
    """Every block run, the fit and the model's runs in folder; the printed figures."""
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing: run make model first")
    top = str(Path("netlist/gracewake_lna.spice").resolve())

    # transistor block runs
    for name in ("sparam", "noise", "tone", "wake"):
        run_deck(folder / name, name, f"{name} at {corner}, transistors", header, [netlist, top])
    s_tr = s_at(folder / "sparam")
    nf_tr = nf_at(folder / "noise", F0)
    params = {mode: fit.two_port(s_tr[mode].freq, s_tr[mode].s, F0) for mode in MODES}
    cubic = gate_gain(folder / "tone", params)
    wakes = wake_fit(folder / "wake", vdd)
    for mode in MODES:
        params[mode]["a3"] = cubic[mode]
        params[mode]["noise_in"] = fit.noise_density(nf_tr[mode])
        params[mode].update({k: v for k, v in wakes[mode].items() if k != "wake"})

    # the model in the same decks
    card = (folder / "model.spice").resolve()
    card.write_text(model_card(corner, params, F0))
    for name in ("sparam", "noise", "twotone"):
        run_deck(folder / f"model_{name}", name, f"{name} at {corner}, model", header, [str(card)],
                 osdi=OSDI, timeout=MODEL_TIMEOUT)
    s_model = s_at(folder / "model_sparam")
    nf_model = nf_at(folder / "model_noise", F0)
    iip3 = two_tone(folder / "model_twotone")

    # figures
    def at(sp: sparam.SParams, row: int, col: int) -> float:
        return float(db20(sp.s[index_of(sp.freq, F0, "S-parameters"), row, col]))

    s21_tr = {mode: at(s_tr[mode], 1, 0) for mode in MODES}
    s21_model = {mode: at(s_model[mode], 1, 0) for mode in MODES}
    low_power = [mode for mode, (lp, _) in MODES.items() if lp]
    figures = {"s21_error_db": s21_error(s_tr, s_model),
               "lp_s21_error_db": s21_error({mode: s_tr[mode] for mode in low_power},
                                            {mode: s_model[mode] for mode in low_power})}
    for mode, prefix in PREFIXES.items():
        figures.update({
            f"{prefix}iip3_dbm": iip3[mode],
            f"{prefix}s21_db": s21_tr[mode],
            f"model_{prefix}s21_db": s21_model[mode],
            f"model_{prefix}s11_db": at(s_model[mode], 0, 0),
            f"model_{prefix}s12_db": at(s_model[mode], 0, 1),
            f"{prefix}nf_db": nf_tr[mode],
            f"model_{prefix}nf_db": nf_model[mode],
            f"{prefix}a3_per_v2": params[mode]["a3"],
        })
        # the wake is run in high gain only
        if "wake" in wakes[mode]:
            figures[f"{prefix}tau_ns"] = params[mode]["tau"] * 1e9
            figures[f"{prefix}wake_ns"] = wakes[mode]["wake"] * 1e9
    return figures


def _parser() -> argparse.ArgumentParser:
    return parser("gracewake.model", "block runs, fit and runs of the Verilog-A model at "
                  "the corner that signoff sets")


def _measure(args: argparse.Namespace) -> dict[str, float]:
    folder = Path(args.dir or env_value("SIGNOFF_DIR"))
    try:
        vdd = float(env_value("SIGNOFF_VDD"))
    except ValueError:
        raise MeasurementError("$SIGNOFF_VDD is not a number") from None
    return measure(folder, env_value("SIGNOFF_CORNER"), vdd, env_value("SIGNOFF_HEADER"),
                   env_value("SIGNOFF_NETLIST"))


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.model", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
