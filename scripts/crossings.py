#!/usr/bin/env python3
"""Passives against transistors: one-shot, S-parameters in both modes, wake-up and mode change at crossed corners."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import kitdeck
from gracewake import mode, sparam, wake

OUT = kitdeck.ROOT / "build/crossings"
EXTRACTED = kitdeck.ROOT / "build/extracted/lna_core.spice"

# slow devices with best-case passives give the shortest PRE against the slowest gate
CROSSINGS = {
    "ss_bcs_cold": ("ss", "bcs", -40, 1.08),
    "ss_bcs_hot": ("ss", "bcs", 85, 1.08),
    "ff_wcs_cold": ("ff", "wcs", -40, 1.32),
    "ff_wcs_hot": ("ff", "wcs", 85, 1.32),
}


def supply_parameter(deck: str, vdd: float) -> str:
    # .csparam is what the decks use for the supply inside .control
    return deck.replace("{vdd}", f"{vdd}")


def run(item: tuple[str, str]) -> tuple[str, str, dict]:
    crossing, bench = item
    process, passives, temp, vdd = CROSSINGS[crossing]
    folder = OUT / crossing / bench
    deck = kitdeck.header(process, passives, temp, vdd, netlist=str(EXTRACTED)) + supply_parameter(kitdeck.bench(bench), vdd)
    output = kitdeck.run(folder, deck, timeout=3600)
    if bench == "sparam":
        return crossing, bench, sparam.measure(folder)
    if bench == "wakeup":
        return crossing, bench, wake.measure(folder, vdd=vdd)
    if bench == "mode":
        return crossing, bench, mode.measure(folder, vdd=vdd)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M))
    if not {"pre_ns", "ready_ns", "margin_ns"} <= set(figures):
        raise RuntimeError(f"no one-shot figures in {folder / 'run.log'}")
    return crossing, bench, figures


def main() -> int:
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} is missing: run make extract")
    items = [(crossing, bench) for crossing in CROSSINGS for bench in ("oneshot", "sparam", "wakeup", "mode")]
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(run, items))
    lines = []
    for crossing, bench, figures in results:
        shown = {key: value for key, value in figures.items()
                 if key in ("boost_ns", "pre_ns", "ready_ns", "offset_mv", "margin_ns", "s21_min_db", "s11_max_db", "s12_db",
                            "k_min", "delta_max", "lg_step_db", "lg_s11_max_db", "lg_k_min",
                            "gain_db", "wake_ns", "mode_step_db", "settle_lg_ns", "settle_hg_ns")}
        lines.append(f"{crossing:12s} {bench:8s} " + "  ".join(f"{k}={v:.4g}" for k, v in shown.items()))
    report = "\n".join(lines)
    (OUT / "crossings.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
