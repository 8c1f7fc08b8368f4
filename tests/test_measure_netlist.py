# ==============================================================================
# test_measure_netlist.py  Tests of the netlist flattener and device tables
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from cachet_measure import MeasureError, device_extremes, largest_terminal_voltage
from cachet_measure.netlist import Device, flatten, mos_table, npn_table, terminal_waveforms
from cachet_measure.rawfile import read_raw

# names_hier.raw is written by ngspice at test time from names_hier.sp (save all, DC sweep
# of vc over 1.0, 1.1 and 1.2 V with vb = 0.8 V, ve = 0.2 V, vsub = 0.3 V)
from raw_cases import RAW as RAW_FOLDER

CASES = Path(__file__).parent / "cases"
DECK = CASES / "names_hier.sp"
RAW = RAW_FOLDER / "names_hier.raw"

HIER_DEVICES = [
    Device("x1.xpair.xqa", "npn13g2", {"c": "vc", "b": "vb", "e": "ve", "bn": "0"}),
    Device("x1.xpair.xqb", "npn13g2v", {"c": "vc", "b": "vb", "e": "x1.xpair.tail", "bn": "0"}),
    Device("x1.xpair.xmn", "sg13_lv_nmos", {"d": "vc", "g": "vb", "s": "x1.xpair.tail", "b": "0"}),
    Device("x1.xmp", "sg13_hv_pmos", {"d": "x1.ref", "g": "vb", "s": "vc", "b": "vc"}),
    Device("xqt", "npn13g2", {"c": "vc", "b": "vb", "e": "0", "bn": "0"}),
]


def write_netlist(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

def test_hierarchy_known_devices():
    assert flatten([DECK]) == HIER_DEVICES


def test_nets_are_named_as_ngspice_names_them():
    vectors = read_raw(RAW)
    for device in flatten(DECK):
        for node in device.terminals.values():
            assert node == "0" or f"v({node})" in vectors
        # ngspice names the kit model's inner nodes after the instance path
        assert any(f".{device.path}." in name or name.startswith(f"v({device.path}.")
                   for name in vectors)
    assert "v(x1.xpair.b[1])" in vectors


def test_gnd_port_is_ground_whatever_is_connected():
    # vsub (0.3 V) drives the gnd port of pair, yet ngspice grounds gnd, so the
    # 1k over 1k divider from base (0.8 V) to gnd sits at 0.4 V
    vectors = read_raw(RAW)
    np.testing.assert_allclose(vectors["v(x1.xpair.sense)"], 0.4, atol=1e-12)
    xqa = flatten(DECK)[0]
    assert xqa.terminals["bn"] == "0"


def test_terminal_waveforms_known_answers():
    vectors = read_raw(RAW)
    waveforms = terminal_waveforms(flatten(DECK), vectors)
    assert list(waveforms) == [device.path for device in HIER_DEVICES]
    xqb = waveforms["x1.xpair.xqb"]
    np.testing.assert_allclose(xqb["c"], [1.0, 1.1, 1.2], atol=1e-12)
    np.testing.assert_allclose(xqb["b"], 0.8, atol=1e-12)
    np.testing.assert_allclose(xqb["e"], 0.1, atol=1e-12)
    np.testing.assert_array_equal(xqb["bn"], np.zeros(3))
    np.testing.assert_allclose(waveforms["x1.xmp"]["d"], 0.2, atol=1e-12)


def test_npn_table_known_answers():
    table = npn_table(flatten(DECK), read_raw(RAW))
    assert list(table) == ["x1.xpair.xqa", "x1.xpair.xqb", "xqt"]
    assert [entry["kind"] for entry in table.values()] == ["npn13G2", "npn13G2v", "npn13G2"]
    np.testing.assert_allclose(table["x1.xpair.xqa"]["vce"], [0.8, 0.9, 1.0], atol=1e-12)
    np.testing.assert_allclose(table["x1.xpair.xqa"]["vbe"], 0.6, atol=1e-12)
    np.testing.assert_allclose(table["x1.xpair.xqb"]["vce"], [0.9, 1.0, 1.1], atol=1e-12)
    np.testing.assert_allclose(table["x1.xpair.xqb"]["vbe"], 0.7, atol=1e-12)
    np.testing.assert_allclose(table["xqt"]["vce"], [1.0, 1.1, 1.2], atol=1e-12)


def test_mos_table_known_answers():
    table = mos_table(flatten(DECK), read_raw(RAW))
    assert list(table) == ["x1.xpair.xmn", "x1.xmp"]
    lv, hv = table["x1.xpair.xmn"], table["x1.xmp"]
    assert (lv["kind"], hv["kind"]) == ("lv", "hv")
    np.testing.assert_allclose(lv["vgs"], 0.7, atol=1e-12)
    np.testing.assert_allclose(lv["vgd"], [-0.2, -0.3, -0.4], atol=1e-12)
    np.testing.assert_allclose(lv["vgb"], 0.8, atol=1e-12)
    np.testing.assert_allclose(lv["vds"], [0.9, 1.0, 1.1], atol=1e-12)
    np.testing.assert_allclose(hv["vgs"], [-0.2, -0.3, -0.4], atol=1e-12)
    np.testing.assert_allclose(hv["vgd"], 0.6, atol=1e-12)
    np.testing.assert_allclose(hv["vds"], [-0.8, -0.9, -1.0], atol=1e-12)


def test_tables_feed_the_extremes():
    devices = flatten(DECK)
    vectors = read_raw(RAW)
    extremes = device_extremes(npn_table(devices, vectors))
    assert extremes.vce_npn13g2 == (pytest.approx(1.2), "xqt")
    assert extremes.vce_npn13g2v == (pytest.approx(1.1), "x1.xpair.xqb")
    assert extremes.vbe_reverse == (pytest.approx(-0.6), "x1.xpair.xqa")
    largest = largest_terminal_voltage(mos_table(devices, vectors))
    assert largest == (pytest.approx(1.1), "x1.xpair.xmn", "vds")


def test_missing_node_is_named():
    vectors = dict(read_raw(RAW))
    del vectors["v(x1.xpair.tail)"]
    with pytest.raises(MeasureError, match=r"v\(x1\.xpair\.tail\), terminal e of x1\.xpair\.xqb"):
        terminal_waveforms(flatten(DECK), vectors)
    with pytest.raises(MeasureError, match=r"x1\.xpair\.tail"):
        mos_table(flatten(DECK), vectors)


@pytest.mark.parametrize("devices, vectors", [
    (None, {"time": np.zeros(2)}),
    ([], {"time": np.zeros(2)}),
    ([("x1", "npn13g2", {"c": "0"})], {"time": np.zeros(2)}),
    ([Device("x1", "npn13g2", {"c": "a"})], None),
    ([Device("x1", "npn13g2", {"c": "a"})], {}),
    ([Device("x1", "npn13g2", {"c": "a"})], {"time": np.zeros(2), "v(a)": np.zeros(3)}),
    ([Device("x1", "npn13g2", {"c": "a"})], {"time": np.zeros(2), "v(a)": np.array([0.0, np.nan])}),
    ([Device("x1", "npn13g2", {"c": "a"})], {"time": np.zeros(2), "a": np.zeros(2)}),
])
def test_terminal_waveforms_rejects(devices, vectors):
    with pytest.raises(MeasureError):
        terminal_waveforms(devices, vectors)


def test_tables_need_their_devices():
    vectors = read_raw(RAW)
    mos_only = [device for device in flatten(DECK) if device.model.startswith("sg13")]
    hbt_only = [device for device in flatten(DECK) if device.model.startswith("npn")]
    with pytest.raises(MeasureError, match="no npn13G2"):
        npn_table(mos_only, vectors)
    with pytest.raises(MeasureError, match="no kit MOS"):
        mos_table(hbt_only, vectors)


# ------------------------------------------------------------------------------
# Netlist syntax
# ------------------------------------------------------------------------------

CELLS = """\
* cells
.subckt leafpair leaf_in leaf_out gnd
XQ1 leaf_out leaf_in local gnd npn13G2 Nx=1
XM1 leaf_out leaf_in local gnd sg13_lv_nmos w=1u l=0.13u
.ends
.subckt middle mid_in mid_out vee params: scale=1
X2 mid_in local vee leafpair
XR1 local mid_out vee rsil w=1u l=2u
XC1 local 0 cap_cmim w={ 2 * scale * 1u } l=5u
.ends middle
"""


def test_port_renamed_at_each_level(tmp_path):
    deck = write_netlist(tmp_path, "run.sp", "xline as a title must be ignored\nX1 n_top out vneg middle\n.end\n")
    cells = write_netlist(tmp_path, "cells.spice", CELLS)
    devices = flatten([deck, cells])
    assert devices == [
        Device("x1.x2.xq1", "npn13g2", {"c": "x1.local", "b": "n_top", "e": "x1.x2.local", "bn": "0"}),
        Device("x1.x2.xm1", "sg13_lv_nmos", {"d": "x1.local", "g": "n_top", "s": "x1.x2.local", "b": "0"}),
    ]


def test_continuation_and_comments(tmp_path):
    deck = write_netlist(tmp_path, "run.sp", """\
deck title
.include cells.spice
.lib /somewhere/models.lib section
XDUT In Out ; inline comment naming xbad nodes
* a full-line comment between continuation lines
+ VNEG $ another inline comment
+ Middle scale = 2
Vsupply vneg 0 -1 $ no X line
.control
xnothing a b c d npn13g2
.endc
.end
XAFTER a b c d npn13g2
""")
    cells = write_netlist(tmp_path, "cells.spice", CELLS)
    devices = flatten([deck, cells])
    assert [device.path for device in devices] == ["xdut.x2.xq1", "xdut.x2.xm1"]
    assert devices[0].terminals["b"] == "in"


def test_globals_and_gnd(tmp_path):
    deck = write_netlist(tmp_path, "run.sp", """\
title
.global vbias
.subckt cell a gnd vbias
XM1 a vbias gnd inner_gnd sg13_hv_pmos w=1u l=0.45u
XM2 a vbias GND 0 sg13_hv_nmos w=1u l=0.45u
.ends
X1 n1 n2 n3 cell
XQ2 gnd n1 n2 gnd npn13G2v
""")
    devices = flatten(deck)
    assert devices == [
        Device("x1.xm1", "sg13_hv_pmos", {"d": "n1", "g": "vbias", "s": "0", "b": "x1.inner_gnd"}),
        Device("x1.xm2", "sg13_hv_nmos", {"d": "n1", "g": "vbias", "s": "0", "b": "0"}),
        Device("xq2", "npn13g2v", {"c": "0", "b": "n1", "e": "n2", "bn": "0"}),
    ]


def test_top_instances(tmp_path):
    deck = write_netlist(tmp_path, "run.sp", "title\nXA a b c d npn13G2\nXB e f g h npn13G2v\n")
    assert [device.path for device in flatten(deck, top_instances=["XB"])] == ["xb"]
    assert [device.path for device in flatten(deck, top_instances="xa")] == ["xa"]
    with pytest.raises(MeasureError, match="no top-level instance named xc"):
        flatten(deck, top_instances=["xb", "xc"])
    with pytest.raises(MeasureError):
        flatten(deck, top_instances=[3])


def test_same_definition_twice_is_accepted(tmp_path):
    deck = write_netlist(tmp_path, "run.sp", "title\nX1 a b out middle\n" + CELLS)
    cells = write_netlist(tmp_path, "cells.spice", CELLS)
    assert len(flatten([deck, cells])) == 2


@pytest.mark.parametrize("text, message", [
    ("X1 a b middle\n" + CELLS, "x1 gives middle 2 nodes, its .subckt"),
    ("X1 a b c npn13g2\n", "x1 gives npn13g2 3 nodes, it has 4"),
    ("X1 a b c nowhere\n", "names nowhere, neither a defined subcircuit nor a kit transistor"),
    ("X1 a b c npn13g2l\n", "names npn13g2l"),
    ("X1 a loop_a\n.subckt loop_a p\nX2 p loop_b\n.ends\n.subckt loop_b p\nX3 p loop_a\n.ends\n",
     "loop of subcircuits: loop_a > loop_b > loop_a"),
    ("X1 a self\n.subckt self p\nX2 p self\n.ends\n", "loop of subcircuits: self > self"),
    ("X1 a open\n.subckt open p\nXQ p p p p npn13g2\n", ".subckt open has no .ends"),
    ("X1 a b c d npn13g2\n.ends\n", ".ends closes no .subckt"),
    (".subckt one p\n.ends two\n", ".ends two closes .subckt one"),
    (".subckt outer p\n.subckt inner q\n.ends\n.ends\n", "inside .subckt outer"),
    ("+ a b c\n", "continues no line"),
    ("X1\n", "names no subcircuit"),
    ("X1 a b c d npn13g2\nX1 a b c d npn13g2\n", "x1 appears twice"),
    (CELLS + CELLS.replace("XR1 local", "XR1 other"), "defines .subckt leafpair again|defines .subckt middle again"),
])
def test_garbled_netlists(tmp_path, text, message):
    deck = write_netlist(tmp_path, "run.sp", "title\n" + text)
    with pytest.raises(MeasureError, match=message):
        flatten([deck])


def test_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="cannot read netlist"):
        flatten([tmp_path / "absent.sp"])
    with pytest.raises(MeasureError):
        flatten(None)
    with pytest.raises(MeasureError):
        flatten([])
