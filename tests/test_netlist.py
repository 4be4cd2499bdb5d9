"""Flattening of lna_core and selection of its devices by terminal nets."""

import pytest

from gracewake import MeasurementError, netlist

# The child is defined after its parent, and both stages have a local net
# named mid, like the port MID of the parent.
TWO_LEVEL = """\
* Two stages in a core
.subckt lna_core IN OUT MID VDD VSS
xone IN N1 VDD VSS stage
xtwo N1 OUT VDD VSS stage
XM3 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 MID VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends lna_core

.subckt stage a y vdd vss
XMa mid a vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=1 m=1
XMb y mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRl y vdd vss rhigh w=0.5e-6 l=2e-6 m=1 b=0
.ends stage
"""

# Magic takes drain and source of a finger from the layout, so X1 has them swapped.
FLAT = """\
* lna_core, extracted by Magic
.subckt lna_core G NF S D EN LG LP IREF VDD VSS
X0 x G S VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0 rfmode=1
X1 S G x VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0 rfmode=1
X2 D cga x VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0 rfmode=1
X3 IREF G VSS rhigh l=3.61u w=0.5u
X4 cga enb VDD VDD sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X5 net_68_92_71_24 xoneshot_dly VSS rppd l=24u w=0.5u
X6 x NF cap_cmim l=13.47u w=13.47u
X60 D cgb x VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
+ rfmode=1
Cw0 D G 1.21e-18
Rfloat0 net_47_56_67_64 0 1e15
.ends lna_core
"""


def devices_of(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return netlist.flatten(path)


def test_two_level(tmp_path):
    devices = devices_of(tmp_path, TWO_LEVEL)
    assert [d.path for d in devices] == ["xone.xma", "xone.xmb", "xone.xrl", "xtwo.xma",
                                         "xtwo.xmb", "xtwo.xrl", "xm3", "xc1"]
    assert devices[0].terminals == {"d": "xone.mid", "g": "in", "s": "vss", "b": "vss"}
    assert devices[4].terminals == {"d": "out", "g": "xtwo.mid", "s": "vdd", "b": "vdd"}
    assert devices[2].model == "rhigh" and devices[2].terminals == {}

    # A local mid of a stage is not the port MID of the core.
    cases = {
        "g:mid": ["xm3"],
        "g:xone.mid": ["xone.xmb"],
        "d:n1": ["xone.xmb"],
        "g:n1": ["xtwo.xma"],
        "b:vss": ["xone.xma", "xtwo.xma", "xm3"],
        "model:SG13_LV_PMOS,s:vdd": ["xone.xmb", "xtwo.xmb"],
        "model:rhigh": ["xone.xrl", "xtwo.xrl"],
        "d:y": [],
        "d:vdd": [],
    }
    for text, want in cases.items():
        conditions = [tuple(c.split(":")) for c in text.split(",")]
        assert netlist.select(devices, conditions) == want, text


def test_flat(tmp_path):
    devices = devices_of(tmp_path, FLAT)
    assert [d.path for d in devices] == ["x0", "x1", "x2", "x3", "x4", "x5", "x6", "x60"]
    cases = {
        "g:g": ["x0", "x1"],
        "g:g,d:x": ["x0"],
        "g:cga": ["x2"],
        "g:cgb": ["x60"],
        "d:d": ["x2", "x60"],
        "model:rhigh": ["x3"],
        "model:cap_cmim": ["x6"],
        "g:enb,model:sg13_lv_nmos": [],
    }
    for text, want in cases.items():
        conditions = [tuple(c.split(":")) for c in text.split(",")]
        assert netlist.select(devices, conditions) == want, text


@pytest.mark.parametrize("text, message", [
    (FLAT.replace("lna_core", "lna_top"), r"no \.subckt lna_core"),
    (TWO_LEVEL.replace("xtwo N1 OUT VDD", "xtwo N1 OUT"),
     "line 4: xtwo: 3 nets for the 4 ports of stage"),
    (TWO_LEVEL.replace("XMb y mid vdd vdd", "XMb y mid vdd"),
     "line 12: xone.xmb: MOS sg13_lv_pmos with 3 nets"),
    (TWO_LEVEL.replace("xone IN N1 VDD VSS stage", "xone IN N1 MID VDD VSS lna_core"),
     "line 3: xone: lna_core contains itself"),
    (FLAT.replace("X3 IREF", ".param w=1\nX3 IREF"), r"line 6: \.param in a subcircuit"),
    (FLAT.replace("X6 x NF cap_cmim", "X6"), "line 9: x6 has no model"),
], ids=["no-core", "ports", "mos-nets", "recursion", "command", "no-model"])
def test_refused(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        devices_of(tmp_path, text)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice: file not found"):
        netlist.flatten(tmp_path / "cells.spice")
