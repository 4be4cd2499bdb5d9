"""README tables of scripts/readme_table.py from a recorded values.csv."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "tests/cases/readme_values.csv"
sys.path.insert(0, str(ROOT / "scripts"))

from readme_table import END, LISTEN, RESULTS, START  # noqa: E402

FIXTURE = "\n".join([
    "# Results", "", "Text before the table.", "", START, "| stale | row |", END, "",
    "### Low-power listen mode", "", "Text between.", "", START, END, "", "Text after.", "",
])


def generate(values: Path, readme: Path, script: str = "scripts/readme_table.py"):
    return subprocess.run([sys.executable, script, str(values), str(readme)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def table(text: str) -> dict[str, list[str]]:
    """Cells of every table row after the first, by its first cell."""
    result = {}
    for line in text.split("\n"):
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            result[cells[0]] = cells[1:]
    return result


@pytest.fixture
def readme(tmp_path) -> Path:
    path = tmp_path / "README.md"
    path.write_text(FIXTURE)
    return path


@pytest.fixture
def generated(readme) -> dict[str, list[str]]:
    proc = generate(VALUES, readme)
    assert proc.returncode == 0, proc.stderr
    return table(readme.read_text())


# Worst corner, at tt, limit and run of the results table. The worst value sits before the
# best in some rows and after it in others, for least-is-worst and for largest-is-worst.
@pytest.mark.parametrize("label, cells", [
    ("Transducer gain, settled -40 dBm tone at 5.5 GHz",
     ["14.48 dB (ss_hot)", "15.99 dB", "at least 12 dB", "sign-off, wakeup, extracted"]),
    ("Least S21, 5.0 to 6.0 GHz",
     ["12.96 dB (ff_hot)", "14.66 dB", "at least 12 dB", "sign-off, sparam, extracted"]),
    ("Largest NF, 5.0 to 6.0 GHz",
     ["2.69 dB (ss_hot)", "2.05 dB", "at most 4 dB", "sign-off, noise, extracted"]),
    ("Largest S11, 5.0 to 6.0 GHz, worse mode",
     ["-8.62 dB (ff_hot)", "-9.59 dB", "at most -8 dB", "sign-off, sparam, extracted"]),
    ("Least Rollett K, 0.1 to 30 GHz, worse mode",
     ["2.51 (ff_hot)", "2.87", "at least 1", "sign-off, sparam, extracted"]),
    ("Least S21 over ten mismatch seeds",
     ["14.35 dB", "", "at least 12 dB", "sign-off, sparam, extracted"]),
    ("Active power over ten mismatch seeds",
     ["10.88 mW", "", "at most 13 mW", "sign-off, power, extracted"]),
    ("Active power, mirror branch included, worse mode",
     ["", "10.01 mW", "at most 13 mW", "sign-off, power, extracted"]),
    ("Power-down supply current, worse mode",
     ["0.52 uA (ff_hot)", "0.00812 uA", "at most 2 uA", "sign-off, pdown, extracted"]),
    ("Power-down current into IREF, worse mode",
     ["0.0673 uA (ff_hot)", "0.000712 uA", "our own goal, at most 0.1 uA",
      "sign-off, pdown, extracted"]),
    ("Gain after a supply ramp of 10 ns / 10 us",
     ["14.53 dB (ss_hot) / 14.44 dB (ss_cold)", "16.03 / 16.07 dB", "at least 12 dB",
      "sign-off, startup, extracted"]),
    ("G's peak over its final value after enable",
     ["36.40 mV (ff_hot)", "9.70 mV", "", "sign-off, wakeup, extracted"]),
    ("S22 at 5.5 GHz, high gain",
     ["-12.04 dB (ss_cold)", "-17.30 dB", "", "sign-off, sparam, extracted"]),
    ("Gain in high gain, mode bench",
     ["14.47 dB (ss_hot)", "15.99 dB", "", "sign-off, mode, extracted"]),
    ("Gain in low gain, mode bench",
     ["2.51 dB (ff_hot)", "3.80 dB", "", "sign-off, mode, extracted"]),
    ("Low-gain step at 5.5 GHz, least",
     ["12.09 dB (ff_cold)", "12.22 dB", "our own goal, at least 10 dB",
      "sign-off, sparam, extracted"]),
    ("Low-gain step at 5.5 GHz, largest",
     ["12.33 dB (ss_hot)", "12.22 dB", "our own goal, at most 14 dB",
      "sign-off, sparam, extracted"]),
    ("Least K in low gain",
     ["31.6 (ff_cold)", "33.7", "our own goal, at least 1", "sign-off, sparam, extracted"]),
    ("IIP3 at 5.5 GHz, high gain",
     ["-5.62 dBm (ff_hot)", "-2.70 dBm", "at least -10 dBm (stretch)", "sign-off, model, model"]),
    ("G's distance from its operating point when BOOST ends",
     ["36.31 mV (ff_hot)", "9.76 mV", "our own goal, at most 15 mV (missed)",
      "sign-off, oneshot, extracted"]),
    ("PRE's margin over the ready time and over BOOST plus three clean-up time constants",
     ["24.94 ns (tt)", "24.94 ns", "our own goal, at least 0 ns", "sign-off, oneshot, extracted"]),
])
def test_results_row(generated, label, cells):
    assert generated[label] == cells


def test_listen_rows(generated):
    assert generated["High gain"] == [
        "16.10 / 14.63 dB (ss_hot)", "2.05 / 2.69 dB (ss_hot)", "-9.59 / -8.62 dB (ff_hot)",
        "10.00 mW"]
    assert generated["Low gain"] == [
        "3.88 / 2.55 dB (ss_hot)", "6.27 / 7.43 dB (ss_hot)", "-9.71 / -8.70 dB (ff_hot)",
        "10.01 mW"]
    assert generated["LP, high gain"] == [
        "14.06 / 12.79 dB (ss_hot)", "2.38 / 3.04 dB (ss_hot)", "-8.46 / -7.71 dB (ff_hot)",
        "5.81 mW"]
    assert generated["LP, low gain"] == [
        "1.86 / 0.67 dB (ss_hot)", "6.82 / 7.97 dB (ss_hot)", "-8.27 / -7.48 dB (ff_hot)", ""]


def test_every_line_and_the_text_around(readme, generated):
    labels = [label for label, _ in RESULTS] + [line[0] for line in LISTEN]
    assert sorted(generated) == sorted(labels + ["Figure", "Setting"])
    text = readme.read_text()
    assert "| stale | row |" not in text
    for line in ("Text before the table.", "Text between.", "Text after."):
        assert line in text
    assert text.count(START) == 2 and text.count(END) == 2

    # A second run leaves the README as it is
    assert generate(VALUES, readme).returncode == 0
    assert readme.read_text() == text


def edit(old: str, new: str, count: int = 1):
    def change(text: str) -> str:
        assert old in text
        return text.replace(old, new, count)
    return change


def drop(row: str):
    def change(text: str) -> str:
        return "".join(line for line in text.splitlines(True) if not line.startswith(f"{row},"))
    return change


@pytest.mark.parametrize("change", [
    edit("row,where,value", "row,where,figure"),
    edit("gain,ss_hot,14.4813,", "gain,ss_hot,14.48q3,"),
    edit("s12,ff_hot,-44.0124,dB,configured", "s12,ff_hot,-44.0124,dB"),
    edit("nf,ss_hot,2.69071,", "nf,ss_hot,nan,"),
    edit("wake,ff_cold,9.81044,", "wake,ff_cold,,"),
    edit('lg_nf,tt,6.27113,dB,configured', 'lg_nf,tt,"6.27113,dB,configured'),
    drop("g_peak"),
    drop("lp_lg_s11"),
    edit("s21,ss_hot,13.9105,dB,configured\n", ""),
    edit("startup,ff_hot ramp_us=10,15.7631,dB,configured\n", ""),
    edit("s21_mismatch,tt sample 10,14.8419,dB,configured\n", ""),
    lambda text: "",
], ids=["header", "number", "fields", "nan", "empty value", "quote", "row", "listen row",
        "corner", "ramp", "sample", "empty file"])
def test_bad_values_fail(readme, tmp_path, change):
    values = tmp_path / "values.csv"
    values.write_text(change(VALUES.read_text()))
    proc = generate(values, readme)
    assert proc.returncode != 0
    assert proc.stderr.startswith("readme_table: error: ")
    assert proc.stderr.count("\n") == 1
    assert readme.read_text() == FIXTURE


@pytest.mark.parametrize("text", [
    "# Results\n\nNo blocks.\n",
    FIXTURE.replace(END, "", 1),
    FIXTURE.replace(START, "", 1),
    FIXTURE.replace(START, "<!-- generated by hand -->"),
    FIXTURE + START + "\n" + END + "\n",
], ids=["none", "no end", "no start", "other marker", "three blocks"])
def test_bad_markers_fail(readme, text):
    readme.write_text(text)
    proc = generate(VALUES, readme)
    assert proc.returncode != 0
    assert proc.stderr.startswith("readme_table: error: ")
    assert proc.stderr.count("\n") == 1
    assert readme.read_text() == text


def test_missing_values_fail(readme, tmp_path):
    proc = generate(tmp_path / "values.csv", readme)
    assert proc.returncode != 0
    assert proc.stderr.startswith("readme_table: error: ")


def test_datasheet_rows_without_bound(tmp_path):
    output = tmp_path / "table.rst"
    proc = generate(VALUES, output, "scripts/datasheet_table.py")
    assert proc.returncode == 0, proc.stderr
    text = output.read_text()
    assert ("   * - g_peak\n"
            "     - G's peak over its final value after EN rises from the long power-down\n"
            "     - 9.702 to 36.4 mV\n"
            "     - 9.702 mV\n"
            "     - printed only\n") in text
    assert "   * - power_lg\n     - active power in low gain, mirror branch included\n" \
           "     - 10.01 mW (tt)\n" in text
