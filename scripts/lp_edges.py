#!/usr/bin/env python3
"""One-shot and gate after LP edges: in power-down, at a wake in LP, and while enabled."""
import argparse
import sys

import numpy as np

import kitdeck

CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", -40, 1.08),
    "ss_hot": ("ss", "wcs", 85, 1.08),
    "ff_cold": ("ff", "bcs", -40, 1.32),
    "ff_hot": ("ff", "bcs", 85, 1.32),
}
EN_RISE = 100e-9
# LP rises and falls twice in power-down, is high at the wake, then falls and rises again
LP_EDGES = (20e-9, 60e-9, 80e-9, 250e-9, 400e-9)
STOP = 550e-9
READY_V = 5e-3

DECK = """
.include top.spice
.include {root}/benches/reference.spice
* gear: trap with xmu 0.4, as in the one-shot deck, stopped at an LP edge with a time
* step too small at tt on the schematic, and at the wake on the extracted core
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}

vref vref 0 {vdd}
iset nset 0 100u
xref nset irefo vref iref_mirror
vpin irefo iref 0
cpin iref 0 0.5p

ven enable 0 pwl(0 0 {en} 0 {en_end} {vdd})
ren enable en 200
vlg gainsel 0 0
rlg gainsel lg 200
vlp lpsel 0 pwl({lp})
rlp lpsel lp 200

vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout en lg lp iref vdd 0 gracewake_lna

.control
set wr_vecnames
set wr_singlescale
tran 20p {stop} 0 100p
wrdata lp_edges.dat {probes}
.endc
.end
"""


def lp_pwl(vdd: float) -> str:
    points, level = ["0 0"], 0.0
    for edge in LP_EDGES:
        points.append(f"{edge:.4g} {level}")
        level = vdd - level
        points.append(f"{edge + 20e-12:.6g} {level}")
    return " ".join(points)


def probes(schematic: bool) -> dict[str, str]:
    sep = "." if schematic else "_"
    return {"g": "v(xdut.g)", "boost": "v(xdut.xcore.boost)", "pre": "v(xdut.xcore.pre)",
            "dly": f"v(xdut.xcore.xoneshot{sep}dly)", "dly2": f"v(xdut.xcore.xoneshot{sep}dly2)",
            "p": f"v(xdut.xcore.xoneshot{sep}p)", "vb": f"v(xdut.xcore.xbias{sep}vb)",
            "slp": f"v(xdut.xcore.xbias{sep}slp)"}


def spans(time, signal, threshold, start, end):
    """Start and end of the high time of signal between start and end, or None."""
    inside = (time >= start) & (time < end)
    high = inside & (signal > threshold)
    if not high.any():
        return None
    return time[high][0], time[high][-1]


def measure(table: dict, vdd: float) -> dict[str, float]:
    time = table["time"]
    half = vdd / 2
    down = time < EN_RISE
    result = {f"pd_{name}_max_mv": float(table[name][down].max() * 1e3)
              for name in ("dly", "dly2", "boost", "pre", "p", "g", "vb")}
    events = {"wake": EN_RISE, "lp_fall": LP_EDGES[3], "lp_rise": LP_EDGES[4]}
    ends = {"wake": LP_EDGES[3], "lp_fall": LP_EDGES[4], "lp_rise": STOP}
    for name, start in events.items():
        end = ends[name]
        final = float(np.interp(end - 1e-9, time, table["g"]))
        boost = spans(time, table["boost"], half, start, end)
        pre = spans(time, table["pre"], half, start, end)
        pulse = spans(time, table["p"], half, start, end)
        window = (time >= start) & (time < end - 1e-9)
        away = window & (np.abs(table["g"] - final) > READY_V)
        ready = time[away][-1] if away.any() else start
        result[f"{name}_boost_ns"] = (boost[1] - start) * 1e9 if boost else float("nan")
        result[f"{name}_pre_end_ns"] = (pre[1] - start) * 1e9 if pre else float("nan")
        result[f"{name}_ready_ns"] = (ready - start) * 1e9
        result[f"{name}_g_mv"] = final * 1e3
        result[f"{name}_vb_mv"] = float(np.interp(end - 1e-9, time, table["vb"])) * 1e3
        result[f"{name}_slp_mv"] = float(np.interp(end - 1e-9, time, table["slp"])) * 1e3
        if name != "wake":
            result[f"{name}_pulse_ns"] = (pulse[1] - pulse[0]) * 1e9 if pulse else 0.0
            during = window & (time <= start + 5e-9)
            result[f"{name}_dly_min_mv"] = float(table["dly"][during].min() * 1e3)
            result[f"{name}_dly2_min_mv"] = float(table["dly2"][during].min() * 1e3)
    return result


def main() -> int:
    args = argparse.ArgumentParser(description=__doc__)
    args.add_argument("corners", nargs="+", choices=CORNERS)
    args.add_argument("--schematic", action="store_true", help="the schematic core, not the extracted one")
    options = args.parse_args()
    core = kitdeck.ROOT / ("build/netlist/lna_core.spice" if options.schematic else "build/extracted/lna_core.spice")
    if not core.is_file():
        print(f"lp_edges: {core} is missing (make netlist or make extract)", file=sys.stderr)
        return 1
    top = (kitdeck.ROOT / "netlist/gracewake_lna.spice").read_text()
    top = top.replace(".include coil.spice", f".include {kitdeck.ROOT}/netlist/coil.spice")
    names = probes(options.schematic)
    for corner in options.corners:
        process, passives, temp, vdd = CORNERS[corner]
        view = "schematic" if options.schematic else "extracted"
        folder = kitdeck.ROOT / "build/lp_edges" / f"{corner}_{view}"
        deck = kitdeck.header(process, passives, temp, vdd, netlist=str(core)) + DECK.format(
            root=kitdeck.ROOT, vdd=vdd, en=EN_RISE, en_end=EN_RISE + 20e-12, lp=lp_pwl(vdd),
            stop=STOP, probes=" ".join(names.values()))
        kitdeck.run(folder, deck, {"top.spice": top}, timeout=7200)
        data = np.loadtxt(folder / "lp_edges.dat", skiprows=1)
        table = {"time": data[:, 0]}
        for column, name in enumerate(names):
            table[name] = data[:, column + 1]
        print(f"lp_edges {corner} ({view}):")
        for key, value in measure(table, vdd).items():
            print(f"  {key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
