#!/usr/bin/env python3
"""Sweep the neutralisation coil Lf at tt and print S12, band-edge S11 and the cascode's gm and gds."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import kitdeck
from gracewake import sparam

ROOT = kitdeck.ROOT
SCALES = (0.8, 0.9, 1.0, 1.1)
# one of the four M1 devices and M2A, since the cascode is split
DEVICES = {"m1": "xm1a", "m2": "xm2a"}
OUT = ROOT / "build/lf_sweep"


def top_netlist(scale: float) -> str:
    text = (ROOT / "netlist/gracewake_lna.spice").read_text()
    text = text.replace(".include coil.spice", f".include {ROOT}/netlist/coil.spice")
    match = re.search(r"^(xlf G NF coil l=)([0-9.]+)n$", text, re.M)
    if not match:
        sys.exit("lf_sweep: no 'xlf G NF coil l=...n' line in netlist/gracewake_lna.spice")
    value = float(match.group(2)) * scale
    return text[: match.start()] + f"{match.group(1)}{value:.4g}n" + text[match.end():]


def deck() -> str:
    body = kitdeck.bench("sparam", top="top.spice")
    probes = "\n".join(
        f"print @n.xdut.xcore.xcascode.{name}.nsg13_lv_nmos[gm] @n.xdut.xcore.xcascode.{name}.nsg13_lv_nmos[gds]"
        for name in DEVICES.values()
    )
    return kitdeck.header("tt", "typ", 27, 1.2) + body.replace(".control\n", f".control\nop\n{probes}\n", 1)


def run(scale: float) -> tuple[float, dict, dict]:
    folder = OUT / f"lf_{scale:.1f}"
    output = kitdeck.run(folder, deck(), files={"top.spice": top_netlist(scale)})
    small = {}
    for key, name in DEVICES.items():
        for quantity in ("gm", "gds"):
            found = re.search(rf"@n\.xdut\.xcore\.xcascode\.{name}\.nsg13_lv_nmos\[{quantity}\] = (\S+)", output)
            if not found:
                sys.exit(f"lf_sweep: no {quantity} of {key} in {folder / 'run.log'}")
            small[f"{quantity}_{key}"] = float(found.group(1))
    return scale, sparam.measure(folder), small


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(run, SCALES))
    lines = ["Lf scale  S12 5.5G dB  S11 5.0G dB  S11 6.0G dB  S21 min dB  K min   gm1 mS  gds1 mS  gm2 mS  gds2 mS  gds2/gm2"]
    for scale, fig, small in rows:
        lines.append(
            f"{scale:8.1f}  {fig['s12_db']:11.2f}  {fig['s11_5g0_db']:11.2f}  {fig['s11_6g0_db']:11.2f}"
            f"  {fig['s21_min_db']:10.2f}  {fig['k_min']:5.2f}"
            f"  {small['gm_m1'] * 1e3:6.1f}  {small['gds_m1'] * 1e3:7.2f}  {small['gm_m2'] * 1e3:6.1f}"
            f"  {small['gds_m2'] * 1e3:7.2f}  {small['gds_m2'] / small['gm_m2']:8.3f}"
        )
    report = "\n".join(lines)
    (OUT / "lf_sweep.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
