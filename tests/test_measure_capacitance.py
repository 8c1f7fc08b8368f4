# ==============================================================================
# test_measure_capacitance.py  Tests of the hold capacitance from the netlist
# ==============================================================================

import pytest

from cachet_measure import MeasureError, cmim_coefficients, hold_capacitance, spice_number
from cachet_measure.netlist import flatten_capacitors

AREA = 1.5e-15        # F/um2, the kit's typical cap_cmim
EDGE = 4e-17          # F/um of perimeter
UNIT = AREA * 4.4 ** 2 + EDGE * 4 * 4.4


def square(side):
    return AREA * side ** 2 + EDGE * 4 * side


def write_deck(folder, core_lines):
    deck = folder / "run.sp"
    deck.write_text("noise deck\nXDUT 0 cachet_track\n")
    cells = folder / "cells.spice"
    cells.write_text(".subckt cachet_track GND\nxth_core HP HN GND th_core\n.ends\n"
                     ".subckt th_core HP HN GND\n" + "\n".join(core_lines) + "\n.ends\n")
    return [deck, cells]


def test_numbers():
    assert spice_number("4.4u") == pytest.approx(4.4e-6)
    assert spice_number("16U") == pytest.approx(1.6e-5)
    assert spice_number("1e-6") == pytest.approx(1e-6)
    assert spice_number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("text", ["{2*w}", "", "u4", None, 4.4])
def test_numbers_refused(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_coefficients_from_two_squares():
    area, edge = cmim_coefficients(square(20), square(5), 20, 5)
    assert area == pytest.approx(AREA, rel=1e-9)
    assert edge == pytest.approx(EDGE, rel=1e-6)


@pytest.mark.parametrize("large, small, side_large, side_small", [
    (square(5), square(20), 20, 5),
    (square(20), square(5), 5, 20),
    (square(20), square(20), 20, 20),
    (None, square(5), 20, 5),
])
def test_coefficients_refused(large, small, side_large, side_small):
    with pytest.raises(MeasureError):
        cmim_coefficients(large, small, side_large, side_small)


def test_units_on_hold_node(tmp_path):
    lines = [f"XCHP{k} HP GND cap_cmim w=4.4u l=4.4u" for k in range(13)]
    lines += ["XCHN1 HN GND cap_cmim w=8.8u l=4.4u",
              "XCXP1 HP HN cap_cmim w=4.4u l=4.4u",
              "XDUMMY HP HP cap_cmim w=4.4u l=4.4u",
              "XFLIP GND HP cap_cmim w=4.4u l=4.4u"]
    capacitors = flatten_capacitors(write_deck(tmp_path, lines))
    coefficients = (AREA, EDGE)
    assert hold_capacitance(capacitors, "xdut.hp", coefficients) == pytest.approx(14 * UNIT, rel=1e-9)
    double = AREA * 8.8 * 4.4 + EDGE * 2 * (8.8 + 4.4)
    assert hold_capacitance(capacitors, "xdut.hn", coefficients) == pytest.approx(double, rel=1e-9)


def test_no_capacitor_on_node_fails(tmp_path):
    capacitors = flatten_capacitors(write_deck(tmp_path, ["XC1 HN GND cap_cmim w=4.4u l=4.4u"]))
    with pytest.raises(MeasureError):
        hold_capacitance(capacitors, "xdut.hp", (AREA, EDGE))


def test_missing_or_garbled_size_fails(tmp_path):
    with pytest.raises(MeasureError):
        flatten_capacitors(write_deck(tmp_path, ["XC1 HP GND cap_cmim w=4.4u"]))
    capacitors = flatten_capacitors(write_deck(tmp_path, ["XC1 HP GND cap_cmim w={2*u} l=4.4u"]))
    with pytest.raises(MeasureError):
        hold_capacitance(capacitors, "xdut.hp", (AREA, EDGE))
