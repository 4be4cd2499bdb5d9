#!/usr/bin/env python3
"""K (full power, low gain and LP) and gain of the extracted core with estimated route inductances at the cascode gates and S."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import kitdeck
from gracewake import sparam

OUT = kitdeck.ROOT / "build/route_inductance"
EXTRACTED = kitdeck.ROOT / "build/extracted/lna_core.spice"
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", -40, 1.08),
    "ff_cold": ("ff", "bcs", -40, 1.32),
}
# series inductance in each cascode gate's RF ground, and added to the S strap
CASES = {
    "none": (0.0, 0.0),
    "gate 20 pH": (20e-12, 35e-12),
    "gate 50 pH": (50e-12, 35e-12),
    "gate 0.1 nH": (0.1e-9, 35e-12),
    "gate 0.3 nH": (0.3e-9, 35e-12),
    "gate 0.5 nH": (0.5e-9, 35e-12),
}


def core_with_routes(route_l: float) -> str:
    """The extracted core with route_l in series with each cascode gate's RF ground capacitor.

    The capacitor sits between its driver node (xmode_capa, b, c) and VSS, and the damping
    resistor joins that node to the gates, so the inductance is in the same series loop
    wherever it is put.
    """
    text = EXTRACTED.read_text()
    for node in ("xmode_capa", "xmode_capb", "xmode_capc"):
        pattern = rf"^(X\S+) {node} VSS cap_cmim"
        if not re.search(pattern, text, re.M | re.I):
            raise RuntimeError(f"no RF ground cap on {node} in {EXTRACTED}")
        text = re.sub(pattern, rf"\1 {node}_l VSS cap_cmim", text, flags=re.M | re.I)
        text = text.replace(".ends", f"lroute_{node} {node} {node}_l {route_l or 1e-15}\n.ends", 1)
    return text


def run(item: tuple[str, str]) -> tuple[str, str, dict]:
    corner, case = item
    process, passives, temp, vdd = CORNERS[corner]
    gate_l, strap_l = CASES[case]
    folder = OUT / corner / case.replace(" ", "_")
    top = (kitdeck.ROOT / "netlist/gracewake_lna.spice").read_text()
    top = top.replace(".include coil.spice", f".include {kitdeck.ROOT}/netlist/coil.spice")
    top = re.sub(r"^xls S VSS", f"lstrap S SL {strap_l or 1e-15}\nxls SL VSS", top, flags=re.M)
    header = kitdeck.header(process, passives, temp, vdd, netlist="core.spice")
    deck = header + kitdeck.bench("sparam", top="top.spice").replace("{vdd}", f"{vdd}")
    kitdeck.run(folder, deck, {"core.spice": core_with_routes(gate_l), "top.spice": top})
    return corner, case, sparam.measure(folder, lp=True)


def main() -> int:
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run signoff extract signoff/lna_core.toml lna_core")
    items = [(corner, case) for corner in CORNERS for case in CASES]
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(run, items))
    lines = [f"{corner:8s} {case:12s} k_min={f['k_min']:.3f} lg_k_min={f['lg_k_min']:.3f} lp_k_min={f['lp_k_min']:.3f} "
             f"s21_min_db={f['s21_min_db']:.2f} s11_max_db={f['s11_max_db']:.2f} s22_max_db={f['s22_max_db']:.2f}"
             for corner, case, f in results]
    report = "\n".join(lines)
    (OUT / "route_inductance.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
