# ==============================================================================
# test_measure_linearity.py  Tests of the static HD3
# ==============================================================================

import math

import numpy as np
import pytest

from cachet_measure import MeasureError, static_hd3_dbc
from cachet_measure.linearity import FLOOR_DBC

SWEEP = np.linspace(-0.45, 0.45, 451)
AMPLITUDE = 0.378


def cubic_hd3_dbc(coefficient, amplitude):
    """HD3 of y = x + coefficient * x**3 under a sine of the given amplitude."""
    third = abs(coefficient) * amplitude ** 3 / 4
    fundamental = abs(amplitude + 0.75 * coefficient * amplitude ** 3)
    return 20 * math.log10(third / fundamental)


# ------------------------------------------------------------------------------
# Known transfers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("coefficient", [-0.05, 0.05])
def test_cubic_either_sign(coefficient):
    vout = SWEEP + coefficient * SWEEP ** 3
    expected = cubic_hd3_dbc(coefficient, AMPLITUDE)
    assert expected == pytest.approx(-55.0, abs=0.1)
    assert static_hd3_dbc(SWEEP, vout, AMPLITUDE) == pytest.approx(expected, abs=0.01)


def test_compression_and_expansion_differ_only_in_the_fundamental():
    compressed = static_hd3_dbc(SWEEP, SWEEP - 0.05 * SWEEP ** 3, AMPLITUDE)
    expanded = static_hd3_dbc(SWEEP, SWEEP + 0.05 * SWEEP ** 3, AMPLITUDE)
    assert compressed - expanded == pytest.approx(
        20 * math.log10((1 + 0.75 * 0.05 * AMPLITUDE ** 2) / (1 - 0.75 * 0.05 * AMPLITUDE ** 2)), abs=0.01)


def test_linear_transfer_reads_the_floor():
    assert static_hd3_dbc(SWEEP, 0.94 * SWEEP + 1.9, AMPLITUDE) == FLOOR_DBC


def test_twice_the_amplitude_is_12_db_more():
    vout = SWEEP + 0.01 * SWEEP ** 3
    small = static_hd3_dbc(SWEEP, vout, 0.2)
    large = static_hd3_dbc(SWEEP, vout, 0.4)
    assert small == pytest.approx(cubic_hd3_dbc(0.01, 0.2), abs=0.01)
    assert large - small == pytest.approx(12.04, abs=0.05)


def test_gain_and_offset_do_not_enter():
    vout = SWEEP + 0.02 * SWEEP ** 3
    assert static_hd3_dbc(SWEEP, -3.0 * vout + 0.7, AMPLITUDE) == pytest.approx(
        static_hd3_dbc(SWEEP, vout, AMPLITUDE), abs=1e-9)


def test_second_order_does_not_read_as_third():
    vout = SWEEP + 0.05 * SWEEP ** 2 + 0.01 * SWEEP ** 3
    assert static_hd3_dbc(SWEEP, vout, AMPLITUDE) == pytest.approx(cubic_hd3_dbc(0.01, AMPLITUDE), abs=0.01)


def test_centre_off_zero():
    # a quartic about 1.0 has no odd order there, but 0.1 V lower it has
    vin = np.linspace(0.5, 1.5, 501)
    vout = vin + 0.5 * (vin - 1.0) ** 4
    assert static_hd3_dbc(vin, vout, 0.3, center=1.0) < -150
    offset, amplitude = -0.1, 0.3
    third = abs(offset * amplitude ** 3 * 0.5)
    fundamental = abs(amplitude + 0.5 * (4 * offset ** 3 * amplitude + 3 * offset * amplitude ** 3))
    expected = 20 * math.log10(third / fundamental)
    assert expected == pytest.approx(-46.8, abs=0.1)
    assert static_hd3_dbc(vin, vout, amplitude, center=0.9) == pytest.approx(expected, abs=0.01)


def test_sweep_in_either_order():
    vout = SWEEP - 0.03 * SWEEP ** 3
    upward = static_hd3_dbc(SWEEP, vout, AMPLITUDE)
    downward = static_hd3_dbc(SWEEP[::-1], vout[::-1], AMPLITUDE)
    assert upward == pytest.approx(downward, abs=1e-9)
    assert upward == pytest.approx(cubic_hd3_dbc(-0.03, AMPLITUDE), abs=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vin, vout, amplitude", [
    (None, SWEEP, AMPLITUDE),
    (SWEEP, None, AMPLITUDE),
    (SWEEP, SWEEP, None),
    (SWEEP, SWEEP[:-1], AMPLITUDE),
    (SWEEP, SWEEP, 0.0),
    (SWEEP, SWEEP, -0.1),
    (SWEEP, SWEEP, 0.5),
    (SWEEP, SWEEP, float("nan")),
    (SWEEP, np.where(np.arange(SWEEP.size) == 200, np.nan, SWEEP), AMPLITUDE),
    (np.concatenate([SWEEP[:200], SWEEP[199:-1]]), SWEEP, AMPLITUDE),
    (np.linspace(-0.45, 0.45, 12), np.linspace(-0.45, 0.45, 12), AMPLITUDE),
    (SWEEP, np.full(SWEEP.size, 1.2), AMPLITUDE),
    (SWEEP.reshape(11, 41), SWEEP.reshape(11, 41), AMPLITUDE),
    (["0.1"] * SWEEP.size, SWEEP, AMPLITUDE),
    (SWEEP, SWEEP, "0.378"),
])
def test_rejects(vin, vout, amplitude):
    with pytest.raises(MeasureError):
        static_hd3_dbc(vin, vout, amplitude)


def test_rejects_a_centre_outside_the_sweep():
    with pytest.raises(MeasureError):
        static_hd3_dbc(SWEEP, SWEEP, 0.2, center=0.3)
