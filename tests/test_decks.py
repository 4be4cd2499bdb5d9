"""Every subcircuit call in the decks against the pins of the cell it calls."""

import itertools
import os
import re
from functools import cache
from pathlib import Path

import pytest

from conftest import CASES, PAD_CORE_CELLS

ROOT = Path(__file__).resolve().parent.parent
BUILD_NETLIST = ROOT / "build/netlist/lna_core.spice"
PROJECT_CELLS = (BUILD_NETLIST, ROOT / "netlist/gracewake_lna.spice", ROOT / "netlist/coil.spice",
                 ROOT / "benches/reference.spice")
KIT = "ihp-sg13g2"

CASE_DIR = CASES.resolve()

DECKS = sorted({*ROOT.glob("benches/**/*.sp"), *ROOT.glob("benches/**/*.spice"),
                *CASE_DIR.glob("*.sp"), *CASE_DIR.glob("*.spice")})

# The fixtures copy one of these into the run folder as the deck's cells.spice
STAND_INS = {(CASE_DIR / "pad_core.sp", "cells.spice"):
             [CASE_DIR / name for name in PAD_CORE_CELLS.values()]}


class DeckError(Exception):
    pass


def split(text: str) -> list[str]:
    """Words of a statement, keeping name=value and {expressions} whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, word, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth <= 0 and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def statements(path: Path, text: str | None = None) -> list[tuple[int, list[str]]]:
    """Lower-case statements by their first line, with continuations joined.

    Comments, control blocks and what follows .end are left out, and so is a
    deck's title line, which ngspice never reads as a statement.
    """
    if text is None:
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise DeckError(f"{path}: {error.strerror}") from None
    lines = text.lower().splitlines()
    first = 1 if path.suffix == ".sp" else 0

    joined: list[tuple[int, str]] = []
    control = None
    for number, line in enumerate(lines[first:], start=first + 1):
        line = re.split(r";|\s\$(?=\s|$)", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if control is not None:
            if line.split()[0] == ".endc":
                control = None
            continue
        if line.split()[0] == ".control":
            control = number
        elif line.startswith("+"):
            if not joined:
                raise DeckError(f"{path}: line {number}: continuation with no statement")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line.split()[0] == ".end":
            break
        else:
            joined.append((number, line))
    if control is not None:
        raise DeckError(f"{path}: line {control}: .control without .endc")
    return [(number, split(line)) for number, line in joined]


def positional(words: list[str]) -> list[str]:
    """Nodes and cell of a call, or name and pins of a .subckt line."""
    if "params:" in words:
        words = words[:words.index("params:")]
    return [word for word in words if "=" not in word]


def subckts(path: Path, text: str | None = None) -> dict[str, int]:
    """Pin count of every subcircuit defined in a file."""
    pins: dict[str, int] = {}
    for number, words in statements(path, text):
        if words[0] != ".subckt":
            continue
        names = positional(words[1:])
        if not names:
            raise DeckError(f"{path}: line {number}: .subckt with no name")
        name, count = names[0], len(names) - 1
        if pins.get(name, count) != count:
            raise DeckError(f"{path}: line {number}: {name} defined again with {count} pins")
        pins[name] = count
    return pins


def calls(path: Path, text: str | None = None) -> list[tuple[int, str, int, str]]:
    """Line, instance, node count and cell of every subcircuit call in a file."""
    found = []
    for number, words in statements(path, text):
        if not words[0].startswith("x"):
            continue
        names = positional(words)
        if len(names) < 2:
            raise DeckError(f"{path}: line {number}: {words[0]} names no cell")
        found.append((number, names[0], len(names) - 2, names[-1]))
    return found


def merge(tables: list[tuple[Path, dict[str, int]]]) -> dict[str, int]:
    merged: dict[str, tuple[Path, int]] = {}
    for path, table in tables:
        for name, count in table.items():
            if name in merged and merged[name][1] != count:
                raise DeckError(f"{name} has {merged[name][1]} pins in {merged[name][0]} "
                                f"and {count} in {path}")
            merged.setdefault(name, (path, count))
    return {name: count for name, (_, count) in merged.items()}


def kit_cells(pdk_root: Path) -> dict[str, int]:
    """Pin count of every subcircuit in the kit's ngspice model files."""
    models = pdk_root / KIT / "libs.tech/ngspice/models"
    files = sorted(models.glob("*.lib"))
    if not files:
        raise DeckError(f"{models}: no ngspice model files")
    return merge([(path, subckts(path)) for path in files])


@cache
def shared_cells() -> dict[str, int]:
    """Pins of the project's cells and the kit's, which every deck can call."""
    if not BUILD_NETLIST.is_file():
        raise DeckError(f"{shown(BUILD_NETLIST)} is missing: run make netlist, "
                        "so that the calls to lna_core and its blocks can be checked")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return merge([(path, subckts(path)) for path in PROJECT_CELLS] + [(pdk_root, kit_cells(pdk_root))])


def includes(path: Path) -> list[str]:
    return [positional(words)[1].strip("'\"") for _, words in statements(path)
            if words[0] in (".include", ".inc") and len(words) > 1]


def readings(deck: Path) -> list[list[Path]]:
    """The files that a run of deck reads, once for each cell file that can stand in.

    An include is looked for beside the file that names it and then in the
    project folder, which signoff puts on ngspice's source path.
    """
    options: list[list[Path]] = []

    def walk(path: Path, seen: tuple[Path, ...]) -> None:
        if path in seen:
            raise DeckError(f"{shown(path)} includes itself")
        options.append([path])
        for name in includes(path):
            found = [folder / name for folder in (path.parent, ROOT) if (folder / name).is_file()]
            if found:
                walk(found[0].resolve(), (*seen, path))
            elif (path, name) in STAND_INS:
                options.append(STAND_INS[path, name])
            else:
                raise DeckError(f"{shown(path)}: .include {name}: no such file")

    walk(deck.resolve(), ())
    return [list(files) for files in itertools.product(*options)]


def mismatches(files: list[Path]) -> list[str]:
    """Every call in files whose node count differs from its cell's pin count."""
    local = merge([(path, subckts(path)) for path in files])
    cells = {**shared_cells(), **local}
    found = []
    for path in files:
        for number, instance, nodes, cell in calls(path):
            where = f"{shown(path)}: line {number}: {instance}"
            if cell not in cells:
                found.append(f"{where} calls {cell}, which no netlist or kit model defines")
            elif nodes != cells[cell]:
                found.append(f"{where} has {nodes} nodes for the {cells[cell]} pins of {cell}")
    return found


def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def stand_in(path: Path) -> bool:
    return any(path in files for files in STAND_INS.values())


# Synthetic decks

def test_stale_call_found(tmp_path):
    deck = tmp_path / "stale.sp"
    deck.write_text("* xtitle a b is never read\n"
                    "xdut rfin rfout en lg iref vdd 0 gracewake_lna\n"
                    "xspare a b nocell\n")
    assert mismatches([deck]) == [
        f"{deck}: line 2: xdut has 7 nodes for the 8 pins of gracewake_lna",
        f"{deck}: line 3: xspare calls nocell, which no netlist or kit model defines",
    ]


def test_reader_joins_and_skips(tmp_path):
    text = ("* title\n"
            ".subckt pair a b params: r=1\n"
            "x1 a b c body ; the cell is body\n"
            "+ w = 2u l={1u * 2}\n"
            ".ends\n"
            "xtop in out pair\n"
            "* xcomment a b pair\n"
            ".control\n"
            "xinside a pair\n"
            ".endc\n"
            ".end\n"
            "xafter a pair\n")
    path = tmp_path / "deck.sp"
    assert subckts(path, text) == {"pair": 2}
    assert calls(path, text) == [(3, "x1", 3, "body"), (6, "xtop", 2, "pair")]


def test_reader_refuses_broken_decks(tmp_path):
    with pytest.raises(DeckError, match="without .endc"):
        statements(tmp_path / "deck.sp", "* title\n.control\nop\n")
    with pytest.raises(DeckError, match="continuation"):
        statements(tmp_path / "cells.spice", "+ w=1u\n")
    with pytest.raises(DeckError, match="defined again"):
        subckts(tmp_path / "cells.spice", ".subckt a p q\n.ends\n.subckt a p\n.ends\n")
    with pytest.raises(DeckError, match="No such file"):
        statements(tmp_path / "missing.sp")


def test_kit_cells():
    cells = kit_cells(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    expected = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3, "rhigh": 3,
                "diodevdd_2kv": 3, "diodevss_2kv": 3}
    assert {name: cells.get(name) for name in expected} == expected


def test_missing_kit_refused(tmp_path):
    with pytest.raises(DeckError, match="no ngspice model files"):
        kit_cells(tmp_path / "nokit")


# The project's decks

def test_every_deck_read():
    assert DECKS, "no decks under benches/ or tests/cases/"
    for files in STAND_INS.values():
        for path in files:
            assert path in DECKS, f"{path} stands in for a cell file but is not a deck"


@pytest.mark.parametrize("deck", [d for d in DECKS if not stand_in(d)],
                         ids=lambda path: str(path.relative_to(ROOT)))
def test_calls_match_pins(deck):
    shared_cells()
    found = []
    for files in readings(deck):
        found += [line for line in mismatches(files) if line not in found]
    assert not found, "\n".join(found)
