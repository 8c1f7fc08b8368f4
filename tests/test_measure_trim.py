# ==============================================================================
# test_measure_trim.py  Tests of the offset and gain trim searches
# ==============================================================================

import math

import pytest

from cachet_measure import MeasureError, search_gain_code, search_offset_code


def brute_nearest(transfer, target, bits):
    return min(range(1 << bits), key=lambda code: abs(transfer(code) - target))


def check_probes(result, transfer, bits):
    codes = [code for code, _ in result.probes]
    assert len(codes) <= bits + 3
    assert len(set(codes)) == len(codes)
    assert codes[:2] == [0, (1 << bits) - 1]
    for code, value in result.probes:
        assert value == transfer(code)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset_rising(code):
    return 1e-3 * math.sinh((code - 37.4) / 12)


def offset_falling(code):
    return -2e-3 * math.tanh((code - 12.6) / 8)


def offset_late_step(code):
    # A linear guess from the end codes lands on code 4
    return 0.1e-3 * (code - 10) + (8e-3 if code >= 48 else 0.0)


def offset_jump_at_crossing(code):
    return 0.02e-3 * (code - 29) - 0.3e-3 + (0.5e-3 if code >= 30 else 0.0)


@pytest.mark.parametrize("transfer, expected", [
    (offset_rising, 37),
    (offset_falling, 13),
    (offset_late_step, 10),
    (offset_jump_at_crossing, 30),
    (lambda code: 0.1e-3 * code - 4.24e-3, 42),
    (lambda code: 0.1e-3 * code - 4.26e-3, 43),
    (lambda code: 4.24e-3 - 0.1e-3 * code, 42),
    (lambda code: 4.26e-3 - 0.1e-3 * code, 43),
])
def test_offset_search(transfer, expected):
    result = search_offset_code(transfer)
    assert result.code == expected
    assert result.code == brute_nearest(transfer, 0.0, 6)
    check_probes(result, transfer, 6)


@pytest.mark.parametrize("transfer, expected", [
    (lambda code: 0.3e-3 + 0.1e-3 * code, 0),
    (lambda code: -0.3e-3 - 0.1e-3 * code, 0),
    (lambda code: 6.6e-3 - 0.1e-3 * code, 63),
    (lambda code: -6.6e-3 + 0.1e-3 * code, 63),
    (lambda code: 0.1e-3 * code, 0),
])
def test_offset_best_at_end_code(transfer, expected):
    result = search_offset_code(transfer)
    assert result.code == expected
    assert len(result.probes) == 2


def test_offset_exact_zero_stops_search():
    result = search_offset_code(lambda code: 0.1e-3 * (code - 31))
    assert result.code == 31
    assert [code for code, _ in result.probes] == [0, 63, 31]


def test_offset_other_width():
    result = search_offset_code(offset_falling, bits=4)
    assert result.code == 13
    check_probes(result, offset_falling, 4)


def test_offset_not_monotonic():
    with pytest.raises(MeasureError, match="not monotonic"):
        search_offset_code(lambda code: 100.0 if code == 31 else code - 20.0)


@pytest.mark.parametrize("measure, bits", [
    (lambda code: 1e-3, 6),
    (lambda code: float("nan"), 6),
    (lambda code: None, 6),
    (lambda code: "1e-3", 6),
    (lambda code: [code * 1e-3], 6),
    (None, 6),
    (1e-3, 6),
    (offset_rising, 0),
    (offset_rising, 6.0),
    (offset_rising, None),
])
def test_offset_rejects(measure, bits):
    with pytest.raises(MeasureError):
        search_offset_code(measure, bits=bits)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def gain_rising(code):
    return 1.88 + 0.24 * (code / 31) ** 1.6


def gain_falling(code):
    return 2.12 - 0.24 * (code / 31) ** 0.7


def gain_early_step(code):
    # A linear guess from the end codes lands on code 28
    return 1.9 + 0.002 * code + (0.05 if code >= 5 else 0.0)


@pytest.mark.parametrize("transfer, expected", [
    (gain_rising, 20),
    (gain_falling, 12),
    (gain_early_step, 25),
    (lambda code: 1.9 + 0.0075 * code, 13),
    (lambda code: 1.8975 + 0.0075 * code, 14),
    (lambda code: 2.1 - 0.0075 * code, 13),
    (lambda code: 2.1025 - 0.0075 * code, 14),
])
def test_gain_search(transfer, expected):
    result = search_gain_code(transfer)
    assert result.code == expected
    assert result.code == brute_nearest(transfer, 2.0, 5)
    check_probes(result, transfer, 5)


def test_gain_other_target():
    result = search_gain_code(gain_rising, target=1.95)
    assert result.code == brute_nearest(gain_rising, 1.95, 5)
    assert result.code == 14


@pytest.mark.parametrize("transfer, expected", [
    (lambda code: 2.003 + 0.004 * code, 0),
    (lambda code: 1.997 - 0.004 * code, 0),
    (lambda code: 1.873 + 0.004 * code, 31),
    (lambda code: 2.127 - 0.004 * code, 31),
])
def test_gain_within_one_step_beyond_end(transfer, expected):
    result = search_gain_code(transfer)
    assert result.code == expected
    assert len(result.probes) == 3


@pytest.mark.parametrize("transfer, closest", [
    (lambda code: 2.05 + 0.004 * code, "code 0"),
    (lambda code: 1.95 - 0.004 * code, "code 0"),
    (lambda code: 1.8 + 0.004 * code, "code 31"),
    (lambda code: 2.2 - 0.004 * code, "code 31"),
    (lambda code: 2.006 + 0.004 * code, "code 0"),
    (lambda code: 1.870 + 0.004 * code, "code 31"),
    (lambda code: 2.006 + 0.3 * (code / 31) ** 2, "code 0"),
])
def test_gain_target_out_of_range(transfer, closest):
    with pytest.raises(MeasureError, match=f"closest is {closest},"):
        search_gain_code(transfer)


def test_gain_not_monotonic():
    def transfer(code):
        return 2.5 if code == 15 else 1.9 + 0.01 * code

    with pytest.raises(MeasureError, match="not monotonic"):
        search_gain_code(transfer)


@pytest.mark.parametrize("measure, target, bits", [
    (lambda code: 2.0, 2.0, 5),
    (lambda code: float("inf"), 2.0, 5),
    (lambda code: None, 2.0, 5),
    (None, 2.0, 5),
    (gain_rising, None, 5),
    (gain_rising, float("nan"), 5),
    (gain_rising, 2.0, -1),
])
def test_gain_rejects(measure, target, bits):
    with pytest.raises(MeasureError):
        search_gain_code(measure, target=target, bits=bits)
