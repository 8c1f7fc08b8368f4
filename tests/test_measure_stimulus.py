# ==============================================================================
# test_measure_stimulus.py  Tests of the applied-stimulus check
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, applied_error_pct, check_applied


def test_exact_drive():
    assert check_applied("step", 0.4, 0.4) == pytest.approx(0.0, abs=1e-12)


def test_small_error_passes():
    assert check_applied("tone", 0.1995, 0.2) == pytest.approx(0.25, rel=1e-9)


def test_half_and_double_drive_fail():
    with pytest.raises(MeasureError):
        check_applied("tone", 0.1, 0.2)
    with pytest.raises(MeasureError):
        check_applied("tone", 0.4, 0.2)


def test_calibration_at_first_level_is_caught():
    # A drive calibrated with the level at -0.2 V comes out -1/3 of the intended one.
    with pytest.raises(MeasureError, match="off"):
        check_applied("step", -0.4 / 3, 0.4)


def test_sign_counts():
    assert applied_error_pct(-0.2, 0.2) == pytest.approx(200.0, rel=1e-9)
    assert applied_error_pct(0.2, -0.2) == pytest.approx(200.0, rel=1e-9)


def test_order_of_arguments():
    assert applied_error_pct(0.3, 0.2) == pytest.approx(50.0, rel=1e-9)
    assert applied_error_pct(0.2, 0.3) == pytest.approx(100.0 / 3, rel=1e-9)


def test_tolerance_edge():
    assert check_applied("level", 0.2019, 0.2) == pytest.approx(0.95, rel=1e-9)
    with pytest.raises(MeasureError):
        check_applied("level", 0.20202, 0.2)


@pytest.mark.parametrize("applied, intended, tolerance", [
    (None, 0.2, 1.0),
    (0.2, None, 1.0),
    (0.2, 0.0, 1.0),
    (float("nan"), 0.2, 1.0),
    ("0.2", 0.2, 1.0),
    (np.array([0.2, 0.2]), 0.2, 1.0),
    (0.2, 0.2, 0.0),
    (0.2, 0.2, -1.0),
])
def test_rejects(applied, intended, tolerance):
    with pytest.raises(MeasureError):
        check_applied("level", applied, intended, tolerance)
