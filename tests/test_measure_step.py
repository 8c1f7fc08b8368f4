# ==============================================================================
# test_measure_step.py  Tests of the step settling error
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, settling_error_pct


def test_rising_step():
    assert settling_error_pct(0.399, 0.4, -0.4) == pytest.approx(0.125, rel=1e-9)


def test_falling_step_overshoot():
    assert settling_error_pct(-0.4016, -0.4, 0.4) == pytest.approx(0.2, rel=1e-9)


def test_arguments_not_swapped():
    assert settling_error_pct(0.2, 0.25, 0.0) == pytest.approx(20.0, rel=1e-9)
    assert settling_error_pct(0.0, 0.25, 0.2) == pytest.approx(500.0, rel=1e-9)


def test_numpy_scalars():
    assert settling_error_pct(np.float64(1.002), np.float64(1.0), np.int64(0)) == pytest.approx(0.2)


@pytest.mark.parametrize("after, final, before", [
    (0.1, 0.1005, 0.1),
    (0.1, 0.1, 0.1),
    (None, 0.4, -0.4),
    (0.4, float("nan"), -0.4),
    ("0.4", 0.4, -0.4),
    (np.array([0.4]), 0.4, -0.4),
])
def test_rejects(after, final, before):
    with pytest.raises(MeasureError):
        settling_error_pct(after, final, before)
