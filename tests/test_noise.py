"""Noise figure and device contributions against known answers."""

import shutil

import numpy as np
import pytest

from conftest import CASES, noise_file, run_modes
from gracewake import MeasurementError, noise

PAD_DB = 20 * np.log10(2)  # pad loss and NF at 290 K
PAD_5_DB = 20 * np.log10(5)


def pad_contributions():
    """Added noise factor of each pad resistor at 290 K by nodal analysis.

    The 150, 37.5 and 150 ohm pad sits between a noiseless 50 ohm source and
    a noiseless 50 ohm load.
    """
    rp, rs, z0 = 150.0, 37.5, 50.0
    y = np.array([[1 / z0 + 1 / rp + 1 / rs, -1 / rs], [-1 / rs, 1 / rs + 1 / rp + 1 / z0]])
    z = np.linalg.inv(y)
    gain = z[1, 0] / z0  # output per volt of source EMF

    # Thermal noise currents in units of 4 k T0
    out = {"rp1": z[1, 0] ** 2 / rp, "rp2": z[1, 1] ** 2 / rp,
           "rser": (z[1, 0] - z[1, 1]) ** 2 / rs}
    return {name: v / (gain**2 * z0) for name, v in out.items()}


def test_pad_290k(pad_dir):
    figures = noise.measure(pad_dir, groups=[("shunt", ["rp"]), ("series", ["RSER"])])
    assert figures["nf_db"] == pytest.approx(PAD_DB, abs=0.02)
    assert figures["nf_max_db"] == pytest.approx(PAD_DB, abs=0.02)
    assert figures["lg_nf_max_db"] == pytest.approx(PAD_DB, abs=0.02)
    want = pad_contributions()
    assert sum(want.values()) == pytest.approx(3.0)  # F - 1 of a 6 dB pad
    for label in ("5g0", "5g5", "6g0"):
        assert figures[f"f_shunt_{label}"] == pytest.approx(want["rp1"] + want["rp2"], rel=1e-4)
        assert figures[f"f_series_{label}"] == pytest.approx(want["rser"], rel=1e-4)


def test_pad_27c_is_not_290k(tmp_path):
    # The reference temperature stays at 290 K when the circuit runs at 27 C,
    # so F = 1 + 3 * 300.15 / 290 and the pad reads 6.13 dB.
    run_modes("pad.sp", tmp_path, ["noise.dat"], replace=[(".temp 16.85", ".temp 27")])
    figures = noise.measure(tmp_path)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + 3 * 300.15 / 290), abs=0.005)
    assert figures["nf_db"] == pytest.approx(6.13, abs=0.01)
    assert figures["lg_nf_max_db"] == pytest.approx(figures["nf_db"], abs=0.005)
    assert noise.measure(tmp_path, t0=300.15)["nf_db"] == pytest.approx(PAD_DB, abs=0.005)


def test_device_columns():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_r.x1.rp1", "onoise_r.x1.rp1_thermal", "onoise_r.x1.rp1_1overf",
             "onoise_r_a", "onoise_r_a_thermal", "onoise_r_a_b", "onoise_r_a_b_thermal",
             "onoise_q1", "onoise_q1_rb", "onoise_q1_ic"]
    assert noise.device_columns(names) == ["onoise_r.x1.rp1", "onoise_r_a", "onoise_r_a_b",
                                           "onoise_q1"]


FREQS = np.arange(49, 62) * 1e8  # 4.9 to 6.1 GHz


def low_gain(folder, nf_db=4.0, name="noise_lg.dat"):
    """Write a flat low-gain noise file of one device."""
    return noise_file(folder / name, FREQS, np.full(FREQS.size, nf_db), {"q1": 1.0})


@pytest.mark.parametrize("nf_lo, nf_hi", [(3.0, 2.5), (2.5, 3.0)])
def test_nf_max_either_edge(tmp_path, nf_lo, nf_hi):
    nf = np.full(FREQS.size, 2.0)
    nf[1], nf[-2] = nf_lo, nf_hi
    nf[0] = nf[-1] = 5.0  # out of band
    nf[6] = 2.2  # 5.5 GHz
    noise_file(tmp_path / "noise.dat", FREQS, nf, {"q1": 0.7, "r_a": 0.2, "r_a_b": 0.1})
    low_gain(tmp_path)
    figures = noise.measure(tmp_path, groups=[("hbt", ["Q"]), ("res", ["r_a"])])
    assert figures["nf_max_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["nf_db"] == pytest.approx(2.2, abs=1e-9)
    fm1 = 10 ** (np.array([nf_lo, 2.2, nf_hi]) / 10) - 1
    for label, value in zip(("5g0", "5g5", "6g0"), fm1):
        assert figures[f"f_hbt_{label}"] == pytest.approx(0.7 * value, rel=1e-9)
        assert figures[f"f_res_{label}"] == pytest.approx(0.3 * value, rel=1e-9)


def test_missing_device_fails(tmp_path):
    # The shares add up to 0.9, as if a device column were missing.
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 0.7, "r1": 0.2})
    message = r"device noise check.*sum to 0\.5264.*F-1 is 0\.58489"
    with pytest.raises(MeasurementError, match=message):
        noise.measure(tmp_path)


def test_double_count_fails(tmp_path):
    # An extra column copies device q1 under another name.
    nf = np.full(FREQS.size, 2.0)
    extra = {"onoise_q9": 1e-8 * np.sqrt(0.7) * np.ones(FREQS.size)}
    noise_file(tmp_path / "noise.dat", FREQS, nf, {"q1": 0.7, "r1": 0.3}, extra=extra)
    with pytest.raises(MeasurementError, match="device noise check"):
        noise.measure(tmp_path)


def test_group_without_device_fails(tmp_path):
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 0.7, "r1": 0.3})
    with pytest.raises(MeasurementError, match="group 'mos'.*matches no device"):
        noise.measure(tmp_path, groups=[("mos", ["m."])])


def test_no_device_columns_fails(tmp_path):
    path = tmp_path / "noise.dat"
    noise_file(path, FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    text = path.read_text().replace("onoise_q1", "xnoise_q1")
    path.write_text(text)
    with pytest.raises(MeasurementError, match="pts_per_summary"):
        noise.measure(tmp_path)


def test_band_must_be_covered(tmp_path):
    noise_file(tmp_path / "noise.dat", FREQS[:8], np.full(8, 2.0), {"q1": 1.0})
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.measure(tmp_path)


def test_rawfile(pad_dir):
    groups = [("shunt", ["rp"]), ("series", ["rser"])]
    from_dat = noise.measure(pad_dir, groups=groups)
    from_raw = noise.measure(pad_dir, groups=groups, file="noise.raw")
    assert from_raw.keys() == from_dat.keys()
    for name, value in from_dat.items():
        assert from_raw[name] == pytest.approx(value, rel=1e-6), name


def test_repeated_source_names(tmp_path):
    # PSP103 writes two sources of one device under one name, side by side.
    # They are parts of the device and must not be read as a complex vector.
    path = tmp_path / "noise.dat"
    noise_file(path, FREQS, np.full(FREQS.size, 2.0), {"m1": 0.6, "r1": 0.4})
    low_gain(tmp_path)
    want = noise.measure(tmp_path, groups=[("mos", ["m1"])])
    text = path.read_text()
    head, body = text.split("\n", 1)
    assert "onoise_m1_1overf" in head
    path.write_text(head.replace("onoise_m1_1overf", "onoise_m1_thermal") + "\n" + body)
    assert noise.measure(tmp_path, groups=[("mos", ["m1"])]) == want


def test_pad_in_each_mode(pad_modes_dir):
    # The 6.02 dB pad in high gain and the 13.98 dB pad in low gain, from the
    # wrdata tables and from the rawfiles.
    for name in ("noise.dat", "noise.raw"):
        figures = noise.measure(pad_modes_dir, file=name)
        assert figures["nf_max_db"] == pytest.approx(PAD_DB, abs=0.02), name
        assert figures["nf_db"] == pytest.approx(PAD_DB, abs=0.02), name
        assert figures["lg_nf_max_db"] == pytest.approx(PAD_5_DB, abs=0.02), name


@pytest.mark.parametrize("lo, hi", [(5.0, 4.5), (4.5, 5.0)])
def test_lg_nf_max_either_edge(tmp_path, lo, hi):
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    nf = np.full(FREQS.size, 4.0)
    nf[1], nf[-2] = lo, hi
    nf[0] = nf[-1] = 9.0  # out of band
    noise_file(tmp_path / "noise_lg.dat", FREQS, nf, {"m1": 0.5, "r1": 0.5})
    figures = noise.measure(tmp_path)
    assert figures["lg_nf_max_db"] == pytest.approx(5.0, abs=1e-9)
    assert figures["nf_max_db"] == pytest.approx(2.0, abs=1e-9)


def test_groups_from_high_gain(tmp_path):
    # The low-gain file holds other devices, and the groups still read high gain.
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 3.0), {"q1": 0.6, "r1": 0.4})
    noise_file(tmp_path / "noise_lg.dat", FREQS, np.full(FREQS.size, 7.0), {"m9": 1.0})
    figures = noise.measure(tmp_path, groups=[("hbt", ["q1"])])
    assert figures["f_hbt_5g5"] == pytest.approx(0.6 * (10 ** 0.3 - 1), rel=1e-9)
    assert figures["lg_nf_max_db"] == pytest.approx(7.0, abs=1e-9)


def test_core_groups():
    # Every group takes its own devices and no other. m1 takes the four
    # fingers of M1, and m2b the three of M2B.
    names = ["xdut.xlg.l1", "xdut.xlf.l1", "xdut.xcore.xbias.xriso.r1",
             "xdut.xcore.xmode.xmlgp", "xdut.xrd.r1", "xdut.xcore.xoneshot.xmrst",
             *[f"xdut.xcore.xcascode.xm1{c}" for c in "abcd"],
             "xdut.xcore.xcascode.xm2a",
             *[f"xdut.xcore.xcascode.xm2b{c}" for c in "abc"],
             *[f"xdut.xcore.xcascode.xm2c{c}" for c in "abc"]]
    added = {name: np.full(3, float(k + 1)) for k, name in enumerate(names)}
    spec = ["lg=xlg.", "lf=xlf.", "riso=xriso", "m1=xcascode.xm1", "m2a=xcascode.xm2a",
            "m2b=xcascode.xm2b", "m2c=xcascode.xm2c", "rd=xdut.xrd."]
    groups = noise.group_factors(added, [noise.parse_group(text) for text in spec])
    members = {"lg": [0], "lf": [1], "riso": [2], "rd": [4], "m1": [6, 7, 8, 9], "m2a": [10],
               "m2b": [11, 12, 13], "m2c": [14, 15, 16]}
    for name, indices in members.items():
        assert groups[name][0] == sum(k + 1 for k in indices), name


def test_lg_name():
    assert noise.lg_name("noise.raw") == "noise_lg.raw"
    assert noise.lg_name("noise.dat") == "noise_lg.dat"
    assert noise.lg_name("runs/noise") == "runs/noise_lg"


def test_lg_file_option(tmp_path):
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    low_gain(tmp_path, 4.0)
    low_gain(tmp_path, 5.0, name="other.dat")
    assert noise.measure(tmp_path)["lg_nf_max_db"] == pytest.approx(4.0, abs=1e-9)
    figures = noise.measure(tmp_path, lg_file="other.dat")
    assert figures["lg_nf_max_db"] == pytest.approx(5.0, abs=1e-9)


def test_lg_file_follows_file(pad_modes_dir, tmp_path):
    # With --file noise.raw the low-gain file is noise_lg.raw, not noise_lg.dat.
    for name in ("noise.raw", "noise_lg.raw"):
        (tmp_path / name).write_bytes((pad_modes_dir / name).read_bytes())
    figures = noise.measure(tmp_path, file="noise.raw")
    assert figures["lg_nf_max_db"] == pytest.approx(PAD_5_DB, abs=0.02)
    with pytest.raises(MeasurementError, match="noise_lg.dat: file not found"):
        noise.measure(tmp_path, file="noise.raw", lg_file="noise_lg.dat")


def test_lg_missing_fails(tmp_path):
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    with pytest.raises(MeasurementError, match="noise_lg.dat: file not found"):
        noise.measure(tmp_path)


def test_lg_garbled_fails(pad_dir, tmp_path):
    for name in ("noise.raw", "noise_lg.raw"):
        (tmp_path / name).write_bytes((pad_dir / name).read_bytes())
    path = tmp_path / "noise_lg.raw"
    lines = path.read_text().split("\n")
    number = lines.index("Values:")
    lines[number + 3] = lines[number + 3].replace("e", "%", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError,
                       match=f"noise_lg.raw: line {number + 4}: field .* not a number"):
        noise.measure(tmp_path, file="noise.raw")


def test_lg_band_must_be_covered(tmp_path):
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    noise_file(tmp_path / "noise_lg.dat", FREQS[:8], np.full(8, 4.0), {"q1": 1.0})
    with pytest.raises(MeasurementError, match="low-gain noise band.*does not cover"):
        noise.measure(tmp_path)


def core_copy(pad_core_dirs, folder, cells=None):
    """The flat run's rawfiles in folder, with cells.spice as given or none."""
    for name in ("noise.raw", "noise_lg.raw"):
        shutil.copy(pad_core_dirs["flat"] / name, folder / name)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


PAD_ROLES = ["shunt=model:rshunt", "series=MODEL:RSeries"]


def test_role_prefixes(pad_core_dirs):
    roles = [noise.parse_role(text) for text in PAD_ROLES]
    assert roles[1] == ("series", [("model", "rseries")])
    assert noise.role_prefixes(pad_core_dirs["hier"] / "cells.spice", roles) == [
        ("shunt", ["xdut.xcore.xin.xr.", "xdut.xcore.xout.xr."]),
        ("series", ["xdut.xcore.xser.xr."])]
    assert noise.role_prefixes(pad_core_dirs["flat"] / "cells.spice", roles) == [
        ("shunt", ["xdut.xcore.x1.", "xdut.xcore.x11."]), ("series", ["xdut.xcore.x10."])]


def test_roles_hierarchical_and_flat(pad_core_dirs):
    # The flat netlist has devices x1, x10 and x11, so a prefix without its
    # trailing dot would count x10 and x11 twice.
    roles = [noise.parse_role(text) for text in PAD_ROLES]
    want = pad_contributions()
    found = {}
    for layout, folder in pad_core_dirs.items():
        found[layout] = noise.measure(folder, file="noise.raw", roles=roles)
        for label in ("5g0", "5g5", "6g0"):
            assert found[layout][f"f_shunt_{label}"] == pytest.approx(want["rp1"] + want["rp2"],
                                                                      rel=1e-4), layout
            assert found[layout][f"f_series_{label}"] == pytest.approx(want["rser"],
                                                                       rel=1e-4), layout
    assert found["flat"].keys() == found["hier"].keys()
    for name, value in found["hier"].items():
        assert found["flat"][name] == pytest.approx(value, rel=1e-6), name


def test_roles_with_groups(pad_core_dirs):
    # A group outside the roles is printed first, as on the command line.
    roles = [noise.parse_role("series=model:rseries")]
    figures = noise.measure(pad_core_dirs["hier"], file="noise.raw",
                            groups=[("shunt", ["xin.", "xout."])], roles=roles)
    assert [name for name in figures if name.endswith("5g5")] == ["f_shunt_5g5", "f_series_5g5"]
    assert figures["f_series_5g5"] == pytest.approx(pad_contributions()["rser"], rel=1e-4)


FLAT_CELLS = (CASES / "pad_core_flat.spice").read_text()


@pytest.mark.parametrize("cells, roles, message", [
    (None, PAD_ROLES, "cells.spice: file not found"),
    (FLAT_CELLS.replace("lna_core", "pad"), PAD_ROLES, r"no \.subckt lna_core"),
    (FLAT_CELLS, ["m1=g:a"], r"role 'm1' \(g:a\) matches no device of lna_core"),
    (FLAT_CELLS, ["pad=model:pad"], r"role 'pad' \(model:pad\) matches no device"),
    (FLAT_CELLS.replace("Cw0", "X12 A VSS VSS rshunt r=150\nCw0"), PAD_ROLES,
     r"role 'shunt': xdut.xcore.x12. has no noise vector"),
    (FLAT_CELLS, ["shunt=model:rshunt", "arm=model:rshunt"],
     "device r.xdut.xcore.x1.r1 is counted by both 'shunt' and 'arm'"),
], ids=["no-cells", "no-core", "no-device", "no-model", "no-vector", "twice"])
def test_role_refused(pad_core_dirs, tmp_path, cells, roles, message):
    folder = core_copy(pad_core_dirs, tmp_path, cells)
    with pytest.raises(MeasurementError, match=message):
        noise.measure(folder, file="noise.raw", roles=[noise.parse_role(r) for r in roles])


def test_role_and_group_overlap_fails(pad_core_dirs, tmp_path):
    folder = core_copy(pad_core_dirs, tmp_path, FLAT_CELLS)
    with pytest.raises(MeasurementError, match="x10.r1 is counted by both 'series' and 'all'"):
        noise.measure(folder, file="noise.raw", groups=[("series", ["xcore.x10."])],
                      roles=[noise.parse_role("all=model:rseries")])


def test_group_overlap_fails(pad_dir):
    with pytest.raises(MeasurementError, match="x1.rp1 is counted by both 'shunt' and 'first'"):
        noise.measure(pad_dir, groups=[("shunt", ["rp"]), ("first", ["rp1"])])


@pytest.mark.parametrize("text, message", [
    ("m1=gate:g", "unknown condition 'gate'"),
    ("m1=g:g,x:x", "unknown condition 'x'"),
    ("m1=g", "expected NAME=KEY:VALUE"),
    ("m1=g:", "expected NAME=KEY:VALUE"),
    ("m1=", "expected NAME=KEY:VALUE"),
    ("g:g", "expected NAME=KEY:VALUE"),
])
def test_bad_role(text, message):
    with pytest.raises(MeasurementError, match=message):
        noise.parse_role(text)


def test_lp_name():
    assert noise.partner_name("noise.raw", "_lp") == "noise_lp.raw"
    assert noise.partner_name("noise.raw", "_lp_lg") == "noise_lp_lg.raw"


def test_lp_nf(tmp_path):
    # LP in high gain peaks at 3.1 dB at 6 GHz, in low gain at 7.2 dB at 5 GHz.
    noise_file(tmp_path / "noise.dat", FREQS, np.full(FREQS.size, 2.0), {"q1": 1.0})
    low_gain(tmp_path)
    nf = np.full(FREQS.size, 2.5)
    nf[-2], nf[-1] = 3.1, 9.0  # 6.0 GHz, then out of band
    noise_file(tmp_path / "noise_lp.dat", FREQS, nf, {"q1": 1.0})
    nf = np.full(FREQS.size, 6.0)
    nf[0], nf[1] = 9.0, 7.2  # out of band, then 5.0 GHz
    noise_file(tmp_path / "noise_lp_lg.dat", FREQS, nf, {"q1": 1.0})

    full = noise.measure(tmp_path)
    figures = noise.measure(tmp_path, lp=True)
    assert {name: figures[name] for name in full} == full
    assert figures["lp_nf_max_db"] == pytest.approx(3.1, abs=1e-9)
    assert figures["lp_lg_nf_max_db"] == pytest.approx(7.2, abs=1e-9)
    (tmp_path / "noise_lp_lg.dat").unlink()
    with pytest.raises(MeasurementError, match="noise_lp_lg.dat"):
        noise.measure(tmp_path, lp=True)
