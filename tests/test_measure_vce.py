# ==============================================================================
# test_measure_vce.py  Tests of the device voltage extremes
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, device_extremes, largest_terminal_voltage


def hbt(kind, vce, vbe):
    return {"kind": kind, "vce": np.array(vce), "vbe": np.array(vbe)}


def mos(kind, vgs, vgd, vgb, vds):
    return {"kind": kind, "vgs": np.array(vgs), "vgd": np.array(vgd),
            "vgb": np.array(vgb), "vds": np.array(vds)}


DEVICES = {
    "XIA.Q1": hbt("npn13G2", [1.20, 1.46, 1.30], [0.85, 0.86, 0.84]),
    "XIA.Q5": hbt("npn13G2", [1.10, 1.38, 1.20], [0.85, -0.40, 0.85]),
    "XTH.QF1": hbt("npn13G2v", [1.56, 1.89, 1.70], [0.86, -0.93, 0.40]),
    "XTH.QF2": hbt("npn13G2v", [1.50, 1.75, 1.60], [0.86, -0.70, 0.40]),
    "XOA.Q3": hbt("npn13G2", [0.90, 1.10, 1.00], [0.84, 0.84, 0.84]),
    "XBIAS.M1": mos("hv", [2.5, 2.6], [2.6, 0.1], [2.6, 2.5], [2.6, 2.4]),
    "XCK.M2": mos("lv", [0.9, 1.0], [-1.15, 0.2], [0.9, 1.0], [1.1, 0.3]),
    "XCK.M3": mos("lv", [0.8, 1.05], [0.3, 0.2], [0.8, -1.0], [0.5, 1.12]),
}


def reorder(table, reverse):
    names = sorted(table, reverse=reverse)
    return {name: table[name] for name in names}


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_in_either_order(reverse):
    extremes = device_extremes(reorder(DEVICES, reverse))
    assert extremes.vce_npn13g2 == (pytest.approx(1.46), "XIA.Q1")
    assert extremes.vce_npn13g2v == (pytest.approx(1.89), "XTH.QF1")
    assert extremes.vbe_reverse == (pytest.approx(0.93), "XTH.QF1")


def test_followers_never_enter_npn13g2_figure():
    extremes = device_extremes(DEVICES)
    assert extremes.vce_npn13g2.value < 1.5


def test_forward_biased_only():
    table = {
        "Q1": hbt("npn13G2", [1.0], [0.80]),
        "Q2": hbt("npn13G2v", [1.5], [0.70]),
    }
    assert device_extremes(table).vbe_reverse == (pytest.approx(-0.70), "Q2")


@pytest.mark.parametrize("reverse", [False, True])
def test_terminal_voltage_in_either_order(reverse):
    largest = largest_terminal_voltage(reorder(DEVICES, reverse))
    assert largest == (pytest.approx(1.15), "XCK.M2", "vgd")


def test_terminal_voltage_pair_order():
    table = {"M1": mos("lv", [0.1], [0.2], [0.3], [-1.19])}
    assert largest_terminal_voltage(table) == (pytest.approx(1.19), "M1", "vds")
    table = {"M1": mos("lv", [-1.19], [0.2], [0.3], [0.4])}
    assert largest_terminal_voltage(table) == (pytest.approx(1.19), "M1", "vgs")


def garble(name, key, value):
    table = {device: dict(entry) for device, entry in DEVICES.items()}
    if key is None:
        del table[name]
    elif value is KeyError:
        del table[name][key]
    else:
        table[name][key] = value
    return table


@pytest.mark.parametrize("table", [
    None,
    {},
    [("Q1", hbt("npn13G2", [1.0], [0.8]))],
    garble("XIA.Q1", "kind", "npn13g2"),
    garble("XIA.Q1", "kind", KeyError),
    garble("XIA.Q1", "vce", KeyError),
    garble("XIA.Q1", "vbe", np.array([0.8, np.nan, 0.8])),
    garble("XIA.Q1", "vbe", np.array([0.8, 0.8])),
    garble("XIA.Q1", "vce", np.array([])),
    garble("XIA.Q1", "vce", "1.4"),
    {**DEVICES, "XTH.QF1": 1.0},
    {"Q1": hbt("npn13G2", [1.0], [0.8])},
    {"Q1": hbt("npn13G2v", [1.0], [0.8])},
    {1: hbt("npn13G2", [1.0], [0.8])},
])
def test_device_extremes_rejects(table):
    with pytest.raises(MeasureError):
        device_extremes(table)


def test_device_extremes_names_absent_kind():
    with pytest.raises(MeasureError, match="no npn13G2v"):
        device_extremes({"Q1": hbt("npn13G2", [1.0], [0.8])})


@pytest.mark.parametrize("table", [
    None,
    {},
    {"Q1": hbt("npn13G2", [1.0], [0.8]), "M1": mos("hv", [2.6], [2.6], [2.6], [2.6])},
    garble("XCK.M2", "vgb", KeyError),
    garble("XCK.M2", "vds", np.array([1.1])),
    garble("XCK.M3", "vgs", np.array([0.8, np.inf])),
    garble("XCK.M3", "kind", "LV"),
])
def test_terminal_voltage_rejects(table):
    with pytest.raises(MeasureError):
        largest_terminal_voltage(table)
