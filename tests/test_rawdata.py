"""Strict reading of wrdata tables and ASCII rawfiles."""

import numpy as np
import pytest

from conftest import run_deck
from gracewake import MeasurementError, rawdata

AC = (
    " frequency       v(mid)          v(mid)          v(in)           v(in)          \n"
    " 5.00000000e+09  1.69154959e-01 -3.63347701e-01  2.60099807e-01  9.76397126e-02 \n"
    " 6.00000000e+09  1.00000000e+00  2.00000000e+00 -3.00000000e+00  4.00000000e+00 \n"
)


def write(tmp_path, text, name="t.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_complex_columns(tmp_path):
    table = rawdata.read(write(tmp_path, AC), require=("v(mid)", "v(in)"))
    assert table.scale_name == "frequency"
    assert table.scale.tolist() == [5e9, 6e9]
    assert table.complex("v(mid)")[0] == pytest.approx(0.169154959 - 0.363347701j)
    assert table.complex("v(in)")[1] == -3 + 4j
    with pytest.raises(MeasurementError, match="is complex, expected real"):
        table.real("v(in)")


def test_real_and_repeated_scale(tmp_path):
    # The scale comes again as a column after 'wrdata noise.dat all' in a
    # noise plot, and before every vector without wr_singlescale.
    text = (
        " frequency frequency a a frequency b\n"
        " 1.0 1.0 2.0 3.0 1.0 4.0\n"
        " 2.0 2.0 5.0 6.0 2.0 7.0\n"
    )
    table = rawdata.read(write(tmp_path, text))
    assert table.complex("a").tolist() == [2 + 3j, 5 + 6j]
    assert table.real("b").tolist() == [4.0, 7.0]
    with pytest.raises(MeasurementError, match="is real, expected complex"):
        table.complex("b")


def test_op_file_from_ngspice(tmp_path):
    # ngspice takes node g, the first vector of the op plot, as the scale.
    # The header therefore reads "g g pre".
    run_deck("op_scale.sp", tmp_path, ["wake_op.dat"])
    assert (tmp_path / "wake_op.dat").read_text().split()[:3] == ["g", "g", "pre"]
    op = rawdata.read_op(tmp_path / "wake_op.dat", ("g", "pre"))
    assert op["g"] == pytest.approx(0.6, abs=1e-9)
    assert op["pre"] == pytest.approx(1.2 * 1e6 / (1e6 + 1e3), abs=1e-8)


BAD = {
    "empty": ("", "empty file"),
    "blank": ("\n\n", "empty file"),
    "no header": (" 1.0 2.0\n 2.0 3.0\n", "header missing"),
    "header only": (" time a\n", "no data rows"),
    "no line end": (" time a\n 1.0 2.0\n 2.0 3.", "truncated"),
    "short row": (" time a b\n 1.0 2.0 3.0\n 2.0 3.0\n", "line 3 has 2 fields"),
    "long row": (" time a\n 1.0 2.0\n 2.0 3.0 4.0\n", "line 3 has 3 fields"),
    "garbled": (" time a\n 1.0 2.0\n 2.0 3.0e-0x\n", "line 3: field '3.0e-0x' is not a number"),
    "nan": (" time a\n 1.0 nan\n", "not a finite number"),
    "inf": (" time a\n 1.0 2.0\n 2.0 -inf\n", "not a finite number"),
    "blank inside": (" time a\n 1.0 2.0\n\n 2.0 3.0\n", "line 3 is blank"),
    "decreasing": (" time a\n 1.0 2.0\n 3.0 3.0\n 2.0 4.0\n", "not strictly increasing at line 4"),
    "repeated": (" time a\n 1.0 2.0\n 1.0 3.0\n", "not strictly increasing at line 3"),
    "triple name": (" time a a a\n 1.0 2.0 3.0 4.0\n", "repeats 'a' 3 times"),
    "binary": ("\x00\xff\n", "not"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_refuses(tmp_path, case):
    text, message = BAD[case]
    path = tmp_path / "t.dat"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(MeasurementError, match=message):
        rawdata.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        rawdata.read(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    with pytest.raises(MeasurementError, match=r"column 'v\(out\)' missing"):
        rawdata.read(write(tmp_path, AC), require=("v(in)", "v(out)"))


def test_op_needs_one_row(tmp_path):
    path = write(tmp_path, " x g pre\n 1.0 2.0 3.0\n 1.0 2.0 3.0\n")
    with pytest.raises(MeasurementError, match="one row"):
        rawdata.read_op(path, ("g", "pre"))


def test_values_exact(tmp_path):
    t = np.linspace(0, 1e-9, 7)
    path = write(tmp_path, " time a\n" + "".join(f" {float(x)!r} {float(2 * x)!r}\n" for x in t))
    table = rawdata.read(path)
    assert np.array_equal(table.scale, t) and np.array_equal(table.real("a"), 2 * t)


PSP = (
    " frequency       inoise_spectrum onoise_m1       onoise_m1_flicker onoise_m1_flicker "
    "onoise_spectrum\n"
    " 5.0e9 1.0 2.0 3.0 4.0 5.0\n"
)


def test_repeated_real_names(tmp_path):
    # PSP103 names two noise sources '_flicker'. In a real plot they are two
    # real columns and not one complex vector.
    path = write(tmp_path, PSP)
    table = rawdata.read(path, complex_pairs=False)
    assert table.real("onoise_m1").tolist() == [2.0]
    assert table.real("onoise_spectrum").tolist() == [5.0]
    with pytest.raises(MeasurementError, match="appears more than once"):
        table.column("onoise_m1_flicker")
    assert rawdata.read(path).complex("onoise_m1_flicker")[0] == 3 + 4j


def test_rawfile_matches_wrdata(pad_dir):
    table = rawdata.read(pad_dir / "noise.dat", complex_pairs=False)
    raw = rawdata.read_raw(pad_dir / "noise.raw", require=("inoise_spectrum",))
    assert raw.scale_name == "frequency"
    assert np.array_equal(raw.scale, table.scale)
    assert set(raw.columns) == set(table.columns) - {"frequency"}
    for name, values in raw.columns.items():
        assert np.allclose(values, table.real(name), rtol=1e-8, atol=0), name
    assert rawdata.read_any(pad_dir / "noise.raw").columns.keys() == raw.columns.keys()


def raw_cases(text):
    lines = text.split("\n")
    values = lines.index("Values:")
    return {
        "truncated": ("\n".join(lines[: values + 20]) + "\n", "truncated"),
        "cut mid-line": (text[: len(text) - 7], "truncated"),
        "garbled": (text.replace(lines[values + 3], "\t1.0e-1q", 1), "not a number"),
        "point index": (text.replace("\n 1\t", "\n 7\t", 1), "point 1 expected"),
        "no values": (text.replace("Values:", "Valuez:", 1), "Values:' expected"),
        "no flags": (text.replace("Flags: real", "Flogs: real", 1), "no 'Flags' line"),
        "nan": (text.replace(lines[values + 3], "\tnan", 1), "not a finite number"),
    }


@pytest.mark.parametrize("case", ["truncated", "cut mid-line", "garbled", "point index",
                                  "no values", "no flags", "nan"])
def test_rawfile_refuses(pad_dir, tmp_path, case):
    text, message = raw_cases((pad_dir / "noise.raw").read_text())[case]
    path = write(tmp_path, text, "noise.raw")
    with pytest.raises(MeasurementError, match=message):
        rawdata.read_raw(path)
