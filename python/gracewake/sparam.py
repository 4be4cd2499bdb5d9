"""S-parameters and stability of a two-port from two ngspice AC runs."""

from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawdata
from .common import (
    MeasurementError,
    band_mask,
    db20 as _db20,
    freq_label,
    index_of,
    main_frame,
    parser,
    run_dir,
)

BAND = (5.0e9, 6.0e9)
FREQ = 5.5e9
STAB = (1.0e8, 30.0e9)
# ngspice writes 9 significant digits, so a smaller S-parameter (S11 of an
# ideal matched pad is exactly 0) reads as -180 dB rather than -inf.
S_FLOOR = 1e-9
FILES = ("sp1.dat", "sp2.dat")
LG_FILES = ("sp1_lg.dat", "sp2_lg.dat")
LP_FILES = ("sp1_lp.dat", "sp2_lp.dat")
LP_LG_FILES = ("sp1_lp_lg.dat", "sp2_lp_lg.dat")
LP_NAMES = ("s21_min_db", "s21_db", "s11_max_db", "k_min", "delta_max")


@dataclass(frozen=True)
class SParams:
    """Two-port S-parameters, where s[k] is the 2x2 matrix at freq[k]."""

    freq: np.ndarray
    s: np.ndarray

    @property
    def s11(self) -> np.ndarray:
        return self.s[:, 0, 0]

    @property
    def s12(self) -> np.ndarray:
        return self.s[:, 0, 1]

    @property
    def s21(self) -> np.ndarray:
        return self.s[:, 1, 0]

    @property
    def s22(self) -> np.ndarray:
        return self.s[:, 1, 1]


def _run(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    table = rawdata.read(path, require=("src", "p1", "p2"))
    src = table.complex("src")
    if np.any(src == 0):
        raise MeasurementError(f"{path}: column 'src' is zero, the port is not driven")
    return table.scale, src, table.complex("p1"), table.complex("p2")


def read_sparams(folder: str | Path, files: tuple[str, str] = FILES) -> SParams:
    """S-parameters from two runs, port 1 driven in files[0] and port 2 in files[1].

    The default is the high-gain pair sp1.dat and sp2.dat. Pass LG_FILES for
    low gain.
    """
    folder = Path(folder)
    freq1, src1, p1_run1, p2_run1 = _run(folder / files[0])
    freq2, src2, p1_run2, p2_run2 = _run(folder / files[1])
    if freq1.shape != freq2.shape or not np.array_equal(freq1, freq2):
        raise MeasurementError(f"{files[0]} and {files[1]} have different frequencies")

    # src is the open-circuit EMF of the driving 50 ohm source and the other
    # port is terminated in 50 ohm. With a 50 ohm reference, the incident wave
    # is src/2 and S11 = 2 p1/src - 1, S21 = 2 p2/src.
    s = np.empty((freq1.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * p1_run1 / src1 - 1
    s[:, 1, 0] = 2 * p2_run1 / src1
    s[:, 1, 1] = 2 * p2_run2 / src2 - 1
    s[:, 0, 1] = 2 * p1_run2 / src2
    return SParams(freq=freq1, s=s)


def stability(sp: SParams) -> tuple[np.ndarray, np.ndarray]:
    """Rollett K and |Delta| at each frequency."""
    delta = sp.s11 * sp.s22 - sp.s12 * sp.s21
    loop = np.abs(sp.s12 * sp.s21)
    if np.any(loop == 0):
        f = sp.freq[np.flatnonzero(loop == 0)[0]]
        raise MeasurementError(f"S12*S21 is zero at {f:.9g} Hz, Rollett K is undefined")

    k = (1 - np.abs(sp.s11) ** 2 - np.abs(sp.s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def to_network(sp: SParams, z0: float = 50.0):
    """The S-parameters as a scikit-rf Network, for plots or Touchstone files."""
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(sp.freq, unit="Hz"), s=sp.s, z0=z0)


def mode_figures(
    sp: SParams,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    stab: tuple[float, float] = STAB,
) -> dict[str, float]:
    """Figures of one gain mode by name."""
    inband = band_mask(sp.freq, band[0], band[1], "S-parameter band")
    at = index_of(sp.freq, freq, "S-parameters")
    low = index_of(sp.freq, band[0], "S-parameters")
    high = index_of(sp.freq, band[1], "S-parameters")
    wide = band_mask(sp.freq, stab[0], stab[1], "stability range")
    k, delta = stability(SParams(freq=sp.freq[wide], s=sp.s[wide]))

    def db20(x):
        return _db20(x, S_FLOOR)

    return {
        "s21_min_db": float(np.min(db20(sp.s21[inband]))),
        "s11_max_db": float(np.max(db20(sp.s11[inband]))),
        "s12_db": float(db20(sp.s12[at])),
        "s21_db": float(db20(sp.s21[at])),
        f"s11_{freq_label(band[0])}_db": float(db20(sp.s11[low])),
        f"s11_{freq_label(band[1])}_db": float(db20(sp.s11[high])),
        "s22_max_db": float(np.max(db20(sp.s22[inband]))),
        f"s22_{freq_label(band[0])}_db": float(db20(sp.s22[low])),
        f"s22_{freq_label(freq)}_db": float(db20(sp.s22[at])),
        f"s22_{freq_label(band[1])}_db": float(db20(sp.s22[high])),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
    }


def figures(
    high: SParams,
    low: SParams,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    stab: tuple[float, float] = STAB,
) -> dict[str, float]:
    """Printed figures by name, from the high-gain and the low-gain S-parameters."""
    hg = mode_figures(high, band, freq, stab)
    lg = mode_figures(low, band, freq, stab)
    s11_low = f"s11_{freq_label(band[0])}_db"
    s11_high = f"s11_{freq_label(band[1])}_db"

    # High gain, with input match and stability from the worse mode
    result = {
        "s21_min_db": hg["s21_min_db"],
        "s11_max_db": max(hg["s11_max_db"], lg["s11_max_db"]),
        "s12_db": hg["s12_db"],
        "s21_db": hg["s21_db"],
        s11_low: max(hg[s11_low], lg[s11_low]),
        s11_high: max(hg[s11_high], lg[s11_high]),
        "s22_max_db": hg["s22_max_db"],
        "k_min": min(hg["k_min"], lg["k_min"]),
        "delta_max": max(hg["delta_max"], lg["delta_max"]),
    }
    for f in (band[0], freq, band[1]):
        name = f"s22_{freq_label(f)}_db"
        result[name] = hg[name]

    # Low gain on its own
    result.update({
        "lg_s21_db": lg["s21_db"],
        "lg_step_db": hg["s21_db"] - lg["s21_db"],
        "lg_s11_max_db": lg["s11_max_db"],
        "lg_s22_max_db": lg["s22_max_db"],
        "lg_k_min": lg["k_min"],
        "lg_delta_max": lg["delta_max"],
    })
    return result


def lp_figures(
    high: SParams,
    low: SParams,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    stab: tuple[float, float] = STAB,
) -> dict[str, float]:
    """LP figures by name, each gain mode on its own."""
    result = {}
    for prefix, sp in (("lp_", high), ("lp_lg_", low)):
        mode = mode_figures(sp, band, freq, stab)
        result.update({prefix + name: mode[name] for name in LP_NAMES})
    return result


def measure(
    folder: str | Path,
    band: tuple[float, float] = BAND,
    freq: float = FREQ,
    stab: tuple[float, float] = STAB,
    lp: bool = False,
) -> dict[str, float]:
    """Figures of the high-gain and low-gain runs in folder, and of the LP runs if lp."""
    high = read_sparams(folder, FILES)
    low = read_sparams(folder, LG_FILES)
    result = figures(high, low, band=band, freq=freq, stab=stab)
    if lp:
        result.update(lp_figures(read_sparams(folder, LP_FILES),
                                 read_sparams(folder, LP_LG_FILES), band, freq, stab))
    return result


def _parser() -> argparse.ArgumentParser:
    result = parser("gracewake.sparam", "S-parameters, stability and their figures")
    result.add_argument("--band", nargs=2, type=float, default=list(BAND), metavar=("LO", "HI"),
                        help="band edges in Hz (default 5e9 6e9)")
    result.add_argument("--freq", type=float, default=FREQ,
                        help="spot frequency in Hz (default 5.5e9)")
    result.add_argument("--stab", nargs=2, type=float, default=list(STAB), metavar=("LO", "HI"),
                        help="stability range in Hz (default 1e8 30e9)")
    result.add_argument("--lp", action="store_true",
                        help="also read the LP runs (sp1_lp.dat, sp2_lp.dat, sp1_lp_lg.dat, "
                        "sp2_lp_lg.dat) and print their figures")
    return result


def _measure(args: argparse.Namespace) -> dict[str, float]:
    return measure(run_dir(args.dir), band=tuple(args.band), freq=args.freq, stab=tuple(args.stab),
                   lp=args.lp)


def main(argv: list[str] | None = None) -> int:
    return main_frame("gracewake.sparam", _parser, _measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
