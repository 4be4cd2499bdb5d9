"""Plain ngspice decks on the kit's corner libraries, for design runs outside signoff."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"


def header(process: str, passives: str, temp: float, vdd: float, netlist: str | None = None) -> str:
    netlist = netlist or f"{ROOT}/build/netlist/lna_core.spice"
    return f"""* {process} devices, {passives} passives, {vdd} V, {temp} C
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.lib {MODELS}/cornerDIO.lib dio_{process}
.option reltol=1e-4
.temp {temp}
.param vdd={vdd}
.include {netlist}
"""


def bench(name: str, top: str | None = None) -> str:
    """A bench deck without its title, including the top level from the project or from top."""
    body = (ROOT / f"benches/{name}.sp").read_text().split("\n", 1)[1]
    include = f".include {top}" if top else f".include {ROOT}/netlist/gracewake_lna.spice"
    body = body.replace(".include netlist/gracewake_lna.spice", include)
    return body.replace(".include benches/", f".include {ROOT}/benches/")


def run(folder: Path, deck: str, files: dict | None = None, timeout: int = 1200) -> str:
    """Run deck in a fresh folder beside files and return ngspice's output; a failed or timed-out run raises."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    # the kit's own init (model paths, OSDI), with one thread per run
    init = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return result.stdout
