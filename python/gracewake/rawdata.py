"""Strict readers for ngspice output: the tables that ``wrdata`` writes under
``set wr_vecnames`` and ``set wr_singlescale``, and ASCII rawfiles.

wrdata: the first line is a header: the scale name, then one name per
column. A complex vector takes two consecutive columns of the same name
(real, then imaginary). Every data row has as many fields as the header.
Anything else is an error: this module never guesses a value.

Two real vectors may also share a name: PSP103 (OSDI) writes two noise
sources named ``..._flicker``. A plot known to be real (a noise plot) is
therefore read with ``complex_pairs=False``: one column per header name. A
name that comes twice with different data is kept out of reach: asking for
it is an error.

The scale column of an operating-point plot is not a sweep: ngspice takes the
first vector of the plot as its scale (for example a node voltage), so
``read_op`` reads it without the ordering check and ignores it.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .common import MeasurementError

# Bytes a table may hold: printable ASCII, tab, line feed, carriage return.
_TEXT_BYTES = bytes(range(32, 127)) + b"\t\n\r"


@dataclass(frozen=True)
class Table:
    """One wrdata file: the scale and its columns (real or complex arrays)."""

    path: Path
    scale_name: str
    scale: np.ndarray
    columns: dict[str, np.ndarray] = field(default_factory=dict)
    ambiguous: frozenset[str] = frozenset()

    def column(self, name: str) -> np.ndarray:
        """The named column, or an error listing the columns the file has."""
        if name in self.ambiguous:
            raise MeasurementError(
                f"{self.path}: column '{name}' appears more than once with different data"
            )
        if name not in self.columns:
            have = ", ".join(self.columns) or "none"
            raise MeasurementError(f"{self.path}: column '{name}' missing (columns: {have})")
        return self.columns[name]

    def real(self, name: str) -> np.ndarray:
        """A column that must be real (transient or operating point)."""
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: column '{name}' is complex, expected real")
        return values

    def complex(self, name: str) -> np.ndarray:
        """A column that must be complex (AC analysis)."""
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasurementError(
                f"{self.path}: column '{name}' is real, expected complex (two columns)"
            )
        return values


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _header(
    path: Path, line: str, complex_pairs: bool = True
) -> tuple[str, list[tuple[str, int, int]]]:
    """Scale name and (name, first field, width) for each vector."""
    tokens = line.split()
    if not tokens or all(_is_number(t) for t in tokens):
        raise MeasurementError(
            f"{path}: header missing (write it with 'set wr_vecnames')"
        )
    if len(tokens) < 2:
        raise MeasurementError(f"{path}: header names the scale only, no column")
    if not complex_pairs:
        return tokens[0], [(name, i, 1) for i, name in enumerate(tokens[1:], start=1)]
    vectors: list[tuple[str, int, int]] = []
    i = 1
    while i < len(tokens):
        j = i
        while j < len(tokens) and tokens[j] == tokens[i]:
            j += 1
        run = j - i
        if run > 2:
            raise MeasurementError(
                f"{path}: header repeats '{tokens[i]}' {run} times in a row, "
                "neither one real nor one complex vector"
            )
        vectors.append((tokens[i], i, run))
        i = j
    return tokens[0], vectors


def read(
    path: str | Path,
    require: tuple[str, ...] | list[str] = (),
    increasing: bool = True,
    complex_pairs: bool = True,
) -> Table:
    """Read a wrdata file strictly.

    require: columns that must be present.
    increasing: the scale must be strictly increasing (a sweep or a time).
    complex_pairs: two consecutive columns of one name are a complex vector;
    False for a plot known to be real, where each name is one real column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    raw = path.read_bytes()
    if not raw.strip():
        raise MeasurementError(f"{path}: empty file")
    if not raw.endswith(b"\n"):
        raise MeasurementError(f"{path}: truncated (the last line has no line end)")
    odd = raw.translate(None, _TEXT_BYTES)
    if odd:
        at = raw.index(odd[:1])
        line = raw.count(b"\n", 0, at) + 1
        raise MeasurementError(f"{path}: line {line}: byte {odd[0]} is not table text (garbled)")
    text = raw.decode("ascii").rstrip() + "\n"
    head, _, body = text.partition("\n")
    scale_name, vectors = _header(path, head, complex_pairs)
    nfields = 1 + sum(width for _, _, width in vectors)
    if not body:
        raise MeasurementError(f"{path}: no data rows after the header")

    lines = body.rstrip("\n").split("\n")
    counts = np.fromiter(map(len, map(str.split, lines)), dtype=int, count=len(lines))
    wrong = np.flatnonzero(counts != nfields)
    if wrong.size:
        k = int(wrong[0])
        if counts[k] == 0:
            raise MeasurementError(f"{path}: line {k + 2} is blank inside the data")
        raise MeasurementError(
            f"{path}: line {k + 2} has {counts[k]} fields, the header needs {nfields} "
            "(truncated or garbled)"
        )
    tokens = body.split()
    try:
        data = np.array(tokens, dtype=float).reshape(counts.size, nfields)
    except ValueError:
        for k, token in enumerate(tokens):
            if not _is_number(token):
                raise MeasurementError(
                    f"{path}: line {k // nfields + 2}: field '{token[:40]}' is not a number "
                    "(garbled)"
                ) from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = (int(x) for x in np.argwhere(bad)[0])
        raise MeasurementError(
            f"{path}: line {row + 2} field {col + 1} is {tokens[row * nfields + col]}, "
            "not a finite number"
        )

    values = [
        (name, data[:, first] if width == 1 else data[:, first] + 1j * data[:, first + 1])
        for name, first, width in vectors
    ]
    table = _table(path, scale_name, data[:, 0], values, increasing, "line", 2)
    for name in require:
        table.column(name)
    return table


def _table(
    path: Path,
    scale_name: str,
    scale: np.ndarray,
    vectors: list[tuple[str, np.ndarray]],
    increasing: bool,
    unit: str,
    first: int,
) -> Table:
    """Check the scale and gather the columns; unit/first name a data row."""
    if increasing and scale.size > 1:
        steps = np.diff(scale)
        if not np.all(steps > 0):
            row = int(np.flatnonzero(steps <= 0)[0]) + 1 + first
            raise MeasurementError(
                f"{path}: scale '{scale_name}' is not strictly increasing at {unit} {row}"
            )
    columns: dict[str, np.ndarray] = {}
    ambiguous = set()
    for name, values in vectors:
        if name in columns:
            # Without wr_singlescale, or with 'wrdata all' in a noise plot, the
            # scale comes again as a column: harmless as it is identical.
            old = columns[name]
            if np.iscomplexobj(old) != np.iscomplexobj(values) or not np.array_equal(old, values):
                ambiguous.add(name)
            continue
        columns[name] = values
    return Table(path=path, scale_name=scale_name, scale=scale, columns=columns,
                 ambiguous=frozenset(ambiguous))


def _raw_fail(path: Path, number: int, what: str) -> MeasurementError:
    return MeasurementError(f"{path}: line {number}: {what}")


def read_raw(
    path: str | Path,
    require: tuple[str, ...] | list[str] = (),
    increasing: bool = True,
) -> Table:
    """Read an ngspice ASCII rawfile (``set filetype = ascii``, ``write``) of
    one plot strictly; the first variable is the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    raw = path.read_bytes()
    if not raw.strip():
        raise MeasurementError(f"{path}: empty file")
    if not raw.endswith(b"\n"):
        raise MeasurementError(f"{path}: truncated (the last line has no line end)")
    odd = raw.translate(None, _TEXT_BYTES)
    if odd:
        line = raw.count(b"\n", 0, raw.index(odd[:1])) + 1
        raise MeasurementError(f"{path}: line {line}: byte {odd[0]} is not table text (garbled)")
    lines = raw.decode("ascii").split("\n")[:-1]

    head: dict[str, str] = {}
    n = 0
    while n < len(lines) and lines[n].strip() != "Variables:":
        key, sep, value = lines[n].partition(":")
        if not sep:
            raise _raw_fail(path, n + 1, f"'{lines[n][:40]}' is not a header line")
        head[key.strip()] = value.strip()
        n += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise MeasurementError(f"{path}: rawfile header has no '{key}' line")
    flags = head["Flags"].split()
    if "real" not in flags and "complex" not in flags:
        raise MeasurementError(
            f"{path}: rawfile flags '{head['Flags']}' are neither real nor complex"
        )
    is_complex = "complex" in flags
    try:
        nvars, npoints = int(head["No. Variables"]), int(head["No. Points"])
    except ValueError:
        raise MeasurementError(f"{path}: rawfile counts are not integers") from None
    if nvars < 2 or npoints < 1:
        raise MeasurementError(f"{path}: rawfile has {nvars} variables and {npoints} points")

    names = []
    for k in range(nvars):
        n += 1
        fields = lines[n].split() if n < len(lines) else []
        if len(fields) < 3 or fields[0] != str(k):
            raise _raw_fail(path, n + 1, f"variable {k} expected")
        names.append(fields[1])
    n += 1
    if n >= len(lines) or lines[n].strip() != "Values:":
        raise _raw_fail(path, n + 1, "'Values:' expected")

    body = [line for line in lines[n + 1:]]
    tokens = []
    expected = npoints * nvars
    number = n + 1
    for line in body:
        number += 1
        fields = line.split()
        if not fields:
            continue
        if len(tokens) % nvars == 0:
            point = len(tokens) // nvars
            if len(fields) != 2 or fields[0] != str(point):
                raise _raw_fail(path, number, f"point {point} expected")
            fields = fields[1:]
        elif len(fields) != 1:
            raise _raw_fail(path, number, f"{len(fields)} fields, one value expected")
        if len(tokens) >= expected:
            raise _raw_fail(path, number, f"more than the {npoints} points declared")
        tokens.append((number, fields[0]))
    if len(tokens) != expected:
        raise MeasurementError(
            f"{path}: truncated ({len(tokens)} values, {npoints} points of {nvars} declared)"
        )

    def parse(number: int, token: str) -> complex:
        parts = token.split(",")
        try:
            if is_complex:
                if len(parts) != 2:
                    raise ValueError
                value = complex(float(parts[0]), float(parts[1]))
            else:
                value = float(token)
        except ValueError:
            raise _raw_fail(
                path, number, f"field '{token[:40]}' is not a number (garbled)"
            ) from None
        if not np.isfinite(value):
            raise _raw_fail(path, number, f"{token} is not a finite number")
        return value

    data = np.array([parse(*t) for t in tokens]).reshape(npoints, nvars)
    scale = data[:, 0].real
    vectors = [(name, data[:, k]) for k, name in enumerate(names) if k > 0]
    table = _table(path, names[0], scale, vectors, increasing, "point", 0)
    for name in require:
        table.column(name)
    return table


def read_any(
    path: str | Path,
    require: tuple[str, ...] | list[str] = (),
    increasing: bool = True,
    complex_pairs: bool = True,
) -> Table:
    """An ASCII rawfile (it starts with 'Title:') or a wrdata table."""
    path = Path(path)
    if path.is_file():
        with open(path, "rb") as fh:
            if fh.read(6) == b"Title:":
                return read_raw(path, require, increasing)
    return read(path, require, increasing, complex_pairs)


def read_op(path: str | Path, names: tuple[str, ...] | list[str]) -> dict[str, float]:
    """Read an operating point (one row) and return the named real values."""
    table = read(path, require=names, increasing=False)
    if table.scale.size != 1:
        raise MeasurementError(
            f"{table.path}: an operating point has one row, this file has {table.scale.size}"
        )
    return {name: float(table.real(name)[0]) for name in names}
