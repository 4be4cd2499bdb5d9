"""Touchstone files of gracewake_lna in its four settings (LG and LP), one set per corner of an S-parameter run."""
import sys
from pathlib import Path

from gracewake import sparam
from gracewake.common import MeasurementError

MODES = {
    "hg": (sparam.FILES, "high gain (LG low), full power (LP low)"),
    "lg": (sparam.LG_FILES, "low gain (LG high), full power (LP low)"),
    "lp_hg": (sparam.LP_FILES, "high gain (LG low), listen mode (LP high)"),
    "lp_lg": (sparam.LP_LG_FILES, "low gain (LG high), listen mode (LP high)"),
}


def view(folder: Path) -> str:
    """Which core the run simulated, from the cells file that signoff writes beside it."""
    text = (folder / "cells.spice").read_text()
    return "extracted core" if "extracted by Magic" in text else "schematic core"


def main() -> None:
    if len(sys.argv) != 3:
        sys.exit("usage: touchstone.py SPARAM_DIR OUTDIR")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])

    # Check every corner before writing any file
    corners = sorted(p for p in source.iterdir() if p.is_dir()) if source.is_dir() else []
    if not corners:
        sys.exit(f"touchstone: {source} holds no corner folder")
    for folder in corners:
        needed = [f for files, _ in MODES.values() for f in files] + ["cells.spice"]
        missing = [f for f in needed if not (folder / f).is_file()]
        if missing:
            sys.exit(f"touchstone: {folder} lacks {', '.join(missing)}")

    try:
        networks = {(folder.name, key): sparam.to_network(sparam.read_sparams(folder, files), z0=50.0)
                    for folder in corners for key, (files, _) in MODES.items()}
    except MeasurementError as exc:
        sys.exit(f"touchstone: {' '.join(str(exc).split())}")

    out.mkdir(parents=True, exist_ok=True)
    for (corner, key), net in networks.items():
        name = f"gracewake_lna_{corner}_{key}"
        net.frequency.unit = "GHz"
        net.comments = (f" gracewake_lna at {corner}, {view(source / corner)}, {MODES[key][1]}, "
                        "EN high, 50 ohm ports")
        net.write_touchstone(filename=name, dir=out, form="ri")
        print(out / f"{name}.s2p")


if __name__ == "__main__":
    main()
