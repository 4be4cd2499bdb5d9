"""Strict readers for ngspice wrdata tables and ASCII rawfiles."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .common import MeasurementError

# Bytes allowed in a table
_TEXT_BYTES = bytes(range(32, 127)) + b"\t\n\r"


@dataclass(frozen=True)
class Table:
    """One plot as a scale and its named real or complex columns."""

    path: Path
    scale_name: str
    scale: np.ndarray
    columns: dict[str, np.ndarray] = field(default_factory=dict)
    ambiguous: frozenset[str] = frozenset()

    def column(self, name: str) -> np.ndarray:
        """The named column, refused if it is missing or ambiguous."""
        if name in self.ambiguous:
            raise MeasurementError(
                f"{self.path}: column '{name}' appears more than once with different data"
            )
        if name not in self.columns:
            have = ", ".join(self.columns) or "none"
            raise MeasurementError(f"{self.path}: column '{name}' missing (columns: {have})")
        return self.columns[name]

    def real(self, name: str) -> np.ndarray:
        """A column that must be real, as in a transient or operating point."""
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: column '{name}' is complex, expected real")
        return values

    def complex(self, name: str) -> np.ndarray:
        """A column that must be complex, as in an AC analysis."""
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
    """Scale name, and the name, first field and width of each vector."""
    tokens = line.split()
    if not tokens or all(_is_number(t) for t in tokens):
        raise MeasurementError(
            f"{path}: header missing (write it with 'set wr_vecnames')"
        )
    if len(tokens) < 2:
        raise MeasurementError(f"{path}: header names the scale only, no column")

    if not complex_pairs:
        return tokens[0], [(name, i, 1) for i, name in enumerate(tokens[1:], start=1)]

    # Pair complex columns
    vectors: list[tuple[str, int, int]] = []
    i = 1
    while i < len(tokens):
        j = i
        while j < len(tokens) and tokens[j] == tokens[i]:
            j += 1
        repeats = j - i
        if repeats > 2:
            raise MeasurementError(
                f"{path}: header repeats '{tokens[i]}' {repeats} times in a row, "
                "neither one real nor one complex vector"
            )
        vectors.append((tokens[i], i, repeats))
        i = j
    return tokens[0], vectors


def _text(path: Path) -> bytes:
    """Whole file, refused when missing, empty, cut short or not plain text."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    raw = path.read_bytes()
    if not raw.strip():
        raise MeasurementError(f"{path}: empty file")
    if not raw.endswith(b"\n"):
        raise MeasurementError(f"{path}: truncated (the last line has no line end)")
    foreign = raw.translate(None, _TEXT_BYTES)
    if foreign:
        line = raw.count(b"\n", 0, raw.index(foreign[:1])) + 1
        raise MeasurementError(
            f"{path}: line {line}: byte {foreign[0]} is not table text (garbled)"
        )
    return raw


def read(
    path: str | Path,
    require: tuple[str, ...] | list[str] = (),
    increasing: bool = True,
    complex_pairs: bool = True,
) -> Table:
    """Read a table written by wrdata under wr_vecnames and wr_singlescale.

    The scale must be strictly increasing unless increasing is False. Pass
    complex_pairs=False for a plot known to be real, such as a noise plot.
    PSP103 under OSDI names two noise sources of a device alike (for example
    two ``_flicker`` columns), and those must not be paired into one complex
    vector. Such a name is tolerated, but asking for it is an error.
    """
    path = Path(path)
    raw = _text(path)
    text = raw.decode("ascii").rstrip() + "\n"

    # Header and field count
    head, _, body = text.partition("\n")
    scale_name, vectors = _header(path, head, complex_pairs)
    field_count = 1 + sum(width for _, _, width in vectors)
    if not body:
        raise MeasurementError(f"{path}: no data rows after the header")

    # Row lengths
    lines = body.rstrip("\n").split("\n")
    counts = np.fromiter(map(len, map(str.split, lines)), dtype=int, count=len(lines))
    wrong = np.flatnonzero(counts != field_count)
    if wrong.size:
        k = int(wrong[0])
        if counts[k] == 0:
            raise MeasurementError(f"{path}: line {k + 2} is blank inside the data")
        raise MeasurementError(
            f"{path}: line {k + 2} has {counts[k]} fields, the header needs {field_count} "
            "(truncated or garbled)"
        )

    # Parse the numbers
    tokens = body.split()
    try:
        data = np.array(tokens, dtype=float).reshape(counts.size, field_count)
    except ValueError:
        for k, token in enumerate(tokens):
            if not _is_number(token):
                raise MeasurementError(
                    f"{path}: line {k // field_count + 2}: field '{token[:40]}' is not a number "
                    "(garbled)"
                ) from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = (int(x) for x in np.argwhere(bad)[0])
        raise MeasurementError(
            f"{path}: line {row + 2} field {col + 1} is {tokens[row * field_count + col]}, "
            "not a finite number"
        )

    # Build the columns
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
    """Check the scale and gather the columns, naming a bad row by unit and number."""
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
            # A repeated name with identical data is dropped. This is the scale
            # again, which ngspice writes without wr_singlescale or with
            # 'wrdata all' in a noise plot.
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
    """Read a one-plot ASCII rawfile (``set filetype = ascii`` and ``write``).

    The noise bench writes a rawfile because wrdata on a PSP103 noise plot
    can write more header names than columns. In a rawfile the variable list
    always matches the values.
    """
    path = Path(path)
    raw = _text(path)
    lines = raw.decode("ascii").split("\n")[:-1]

    # Header lines
    header: dict[str, str] = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, sep, value = lines[index].partition(":")
        if not sep:
            raise _raw_fail(path, index + 1, f"'{lines[index][:40]}' is not a header line")
        header[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise MeasurementError(f"{path}: rawfile header has no '{key}' line")
    flags = header["Flags"].split()
    if "real" not in flags and "complex" not in flags:
        raise MeasurementError(
            f"{path}: rawfile flags '{header['Flags']}' are neither real nor complex"
        )
    is_complex = "complex" in flags
    try:
        variable_count = int(header["No. Variables"])
        point_count = int(header["No. Points"])
    except ValueError:
        raise MeasurementError(f"{path}: rawfile counts are not integers") from None
    if variable_count < 2 or point_count < 1:
        raise MeasurementError(
            f"{path}: rawfile has {variable_count} variables and {point_count} points"
        )

    # Variable list
    names = []
    for k in range(variable_count):
        index += 1
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 3 or fields[0] != str(k):
            raise _raw_fail(path, index + 1, f"variable {k} expected")
        names.append(fields[1])
    index += 1
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise _raw_fail(path, index + 1, "'Values:' expected")

    # Values by point
    tokens = []
    expected = point_count * variable_count
    number = index + 1
    for line in lines[index + 1:]:
        number += 1
        fields = line.split()
        if not fields:
            continue
        if len(tokens) % variable_count == 0:
            point = len(tokens) // variable_count
            if len(fields) != 2 or fields[0] != str(point):
                raise _raw_fail(path, number, f"point {point} expected")
            fields = fields[1:]
        elif len(fields) != 1:
            raise _raw_fail(path, number, f"{len(fields)} fields, one value expected")
        if len(tokens) >= expected:
            raise _raw_fail(path, number, f"more than the {point_count} points declared")
        tokens.append((number, fields[0]))
    if len(tokens) != expected:
        raise MeasurementError(
            f"{path}: truncated ({len(tokens)} values, {point_count} points of "
            f"{variable_count} declared)"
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

    # Build the columns
    data = np.array([parse(*t) for t in tokens]).reshape(point_count, variable_count)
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
    """Read an ASCII rawfile (starting with 'Title:') or else a wrdata table."""
    path = Path(path)
    if path.is_file():
        with open(path, "rb") as stream:
            if stream.read(6) == b"Title:":
                return read_raw(path, require, increasing)
    return read(path, require, increasing, complex_pairs)


def read_op(path: str | Path, names: tuple[str, ...] | list[str]) -> dict[str, float]:
    """Named real values of a one-row operating point.

    ngspice takes the first vector of an op plot as its scale (a node voltage,
    for example), so the scale is read without the ordering check and ignored.
    """
    table = read(path, require=names, increasing=False)
    if table.scale.size != 1:
        raise MeasurementError(
            f"{table.path}: an operating point has one row, this file has {table.scale.size}"
        )
    return {name: float(table.real(name)[0]) for name in names}
