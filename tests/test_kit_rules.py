"""LU.b and wide-metal spacing figures of scripts/kit_rules.py on small drawn layouts."""
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/kit_rules.py"

# layer/datatype pairs as in the kit's sg13g2.lyp
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2, GATPOLY = (8, 0), (10, 0), (134, 0), (5, 0)


def draw(path: Path, shapes: dict, cells=("TOP",)) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path: Path, *options: str) -> tuple[int, dict, str]:
    proc = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (.+)$", proc.stdout, re.M))
    return proc.returncode, figures, proc.stdout


def tie_and_nplus(gap: float) -> dict:
    # a p-tap at the origin and a 1 um N+ square whose far side is gap um away
    return {ACTIV: [(-1, 0, 0, 1), (gap - 1, 0, gap, 1)], PSD: [(-1.5, -0.5, 0.5, 1.5)]}


def wide_pair(layer, width: float, space: float, run_length: float, neighbour: float = 0.2) -> dict:
    # a 100 um long line and a neighbour above it that sets the parallel run
    return {layer: [(0, 0, 100, width), (0, width + space, run_length, width + space + neighbour)]}


# LU.b

@pytest.mark.parametrize("gap, code", [(15, 0), (30, 1)])
def test_lub_distance(tmp_path, gap, code):
    rc, figures, out = run(draw(tmp_path / "lub.gds", tie_and_nplus(gap)))
    assert rc == code, out
    assert float(figures["lub_max_distance_um"]) == pytest.approx(gap, abs=0.1)
    assert int(figures["lub_violations"]) == code
    assert ("violation: LU.b Activ" in out) == bool(code)


def test_lub_distance_is_euclidean(tmp_path):
    # the near N+ corner is 24 um from the tie along the diagonal but only 17 um away in x and in y
    side = round(24 / 2**0.5, 3)
    shapes = {ACTIV: [(-1, -1, 0, 0), (side, side, side + 1, side + 1)], PSD: [(-1.5, -1.5, 0.5, 0.5)]}
    rc, figures, out = run(draw(tmp_path / "diagonal.gds", shapes))
    assert rc == 1, out
    assert float(figures["lub_max_distance_um"]) == pytest.approx(24 + 2**0.5, abs=0.01)


def test_lub_nwell_exempt(tmp_path):
    shapes = tie_and_nplus(15)
    shapes[ACTIV].append((29, 5, 30, 6))
    shapes[NWELL] = [(28, 4, 31, 7)]
    rc, figures, out = run(draw(tmp_path / "nwell.gds", shapes))
    assert rc == 0, out
    assert float(figures["lub_max_distance_um"]) == pytest.approx(15, abs=0.1)
    assert out.rstrip().endswith("kit_rules: PASS")


# wide-metal spacing

@pytest.mark.parametrize("space, code", [(0.30, 0), (0.20, 1)])
def test_metal2_wide_space(tmp_path, space, code):
    rc, figures, out = run(draw(tmp_path / "m2.gds", wide_pair(METAL2, 1.0, space, 10)))
    assert rc == code, out
    assert figures["m2e_min_space_um"] == f"{space:.3f}"
    assert int(figures["m2e_violations"]) == code
    if code:
        assert "violation: M2.e Metal2 at (5.000, 1.100) um, space 0.200 um" in out
        assert out.rstrip().endswith("kit_rules: FAIL (1 violations)")


def test_two_wide_lines_counted_once(tmp_path):
    rc, figures, out = run(draw(tmp_path / "both.gds", wide_pair(METAL2, 1.0, 0.22, 10, neighbour=1.0)))
    assert rc == 1, out
    assert figures["m2e_violations"] == "1"
    assert figures["m2e_min_space_um"] == "0.220"


@pytest.mark.parametrize("width, run_length", [(0.39, 10), (1.0, 1.0)])
def test_narrow_or_short_not_covered(tmp_path, width, run_length):
    rc, figures, out = run(draw(tmp_path / "free.gds", wide_pair(METAL2, width, 0.22, run_length)))
    assert rc == 0, out
    assert figures["m2e_violations"] == "0"
    assert figures["m2e_min_space_um"] == "none"


@pytest.mark.parametrize("space, run_length, code", [(0.5, 20, 1), (0.7, 20, 0), (0.5, 10, 0)])
def test_metal1_very_wide(tmp_path, space, run_length, code):
    rc, figures, out = run(draw(tmp_path / "m1.gds", wide_pair(METAL1, 12, space, run_length, neighbour=12)))
    assert rc == code, out
    assert figures["m1f_violations"] == str(code)
    assert figures["m1e_violations"] == "0"
    if code:
        assert figures["m1f_min_space_um"] == "0.500"


@pytest.mark.parametrize("space, run_length, code", [(4, 60, 1), (6, 60, 0), (4, 50, 0)])
def test_topmetal2(tmp_path, space, run_length, code):
    rc, figures, out = run(draw(tmp_path / "tm2.gds", wide_pair(TOPMETAL2, 6, space, run_length, neighbour=2)))
    assert rc == code, out
    assert figures["tm2br_violations"] == str(code)
    if code:
        assert figures["tm2br_min_space_um"] == "4.000"


# inputs that cannot be checked

def test_unusable_inputs(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes.fromhex("00060002") + bytes(range(256)) * 3)
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(1).randbytes(2000))
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    cases = [tmp_path / "missing.gds", garbled, noise, empty,
             draw(tmp_path / "poly.gds", {GATPOLY: [(0, 0, 1, 1)]}),
             draw(tmp_path / "two.gds", wide_pair(METAL2, 1, 0.3, 10), cells=("A", "B"))]
    for path in cases:
        rc, figures, out = run(path)
        assert rc == 2, f"{path.name}: {out}"
        assert "kit_rules: PASS" not in out

    rc, figures, out = run(tmp_path / "two.gds", "--cell", "B")
    assert rc == 0, out
    assert run(tmp_path / "two.gds", "--cell", "C")[0] == 2
