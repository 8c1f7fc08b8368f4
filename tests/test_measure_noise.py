# ==============================================================================
# test_measure_noise.py  Tests of integrated noise and kT/C
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, integrated_rms, ktc_input_rms, total_input_noise_uvrms

DECADES = np.logspace(6, 10, 81)


def test_white_density():
    density = np.full(DECADES.size, 2.5e-9)
    expected = 2.5e-9 * np.sqrt(1e10 - 1e6)
    assert integrated_rms(DECADES, density, 1e6, 1e10) == pytest.approx(expected, rel=1e-9)


def test_limits_between_points():
    # Density squared rising linearly with frequency, so the trapezoid is exact
    freq = np.linspace(0.0, 10e9, 11)
    density = np.sqrt(1e-27 * freq)
    expected = np.sqrt(1e-27 / 2 * ((7.5e9) ** 2 - (1.25e9) ** 2))
    assert integrated_rms(freq, density, 1.25e9, 7.5e9) == pytest.approx(expected, rel=1e-12)


def test_printed_sweep_end_is_accepted():
    freq = DECADES.copy()
    freq[-1] = 9.99999999e9
    density = np.full(freq.size, 1e-9)
    assert integrated_rms(freq, density, 1e6, 1e10) == pytest.approx(1e-9 * np.sqrt(9.99999999e9 - 1e6))


@pytest.mark.parametrize("freq, density, f_low, f_high", [
    (DECADES, np.full(81, 1e-9), 1e5, 1e10),
    (DECADES, np.full(81, 1e-9), 1e6, 2e10),
    (DECADES, np.full(81, 1e-9), 1e9, 1e8),
    (DECADES[::-1], np.full(81, 1e-9), 1e6, 1e10),
    (np.repeat(DECADES, 2), np.full(162, 1e-9), 1e6, 1e10),
    (DECADES, np.full(80, 1e-9), 1e6, 1e10),
    (DECADES, np.full(81, -1e-9), 1e6, 1e10),
    (DECADES, np.zeros(81), 1e6, 1e10),
    (DECADES, np.where(DECADES > 1e9, np.inf, 1e-9), 1e6, 1e10),
    (None, np.full(81, 1e-9), 1e6, 1e10),
    (DECADES, None, 1e6, 1e10),
    (DECADES, np.full(81, 1e-9), None, 1e10),
    (DECADES[:1], np.full(1, 1e-9), 1e6, 1e10),
])
def test_integrated_rms_rejects(freq, density, f_low, f_high):
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, f_low, f_high)


def test_ktc_at_85_c():
    # sqrt(2 k T / C) for 400 fF at 358.15 K
    assert ktc_input_rms(400e-15, 85.0, 1.0) == pytest.approx(157.239e-6, rel=1e-5)
    assert ktc_input_rms(400e-15, 85.0, 2.0) == pytest.approx(78.619e-6, rel=1e-4)


def test_ktc_scales_with_temperature_and_capacitance():
    hot = ktc_input_rms(400e-15, 85.0, 1.0)
    assert ktc_input_rms(800e-15, 85.0, 1.0) == pytest.approx(hot / np.sqrt(2), rel=1e-12)
    assert ktc_input_rms(400e-15, -40.0, 1.0) == pytest.approx(hot * np.sqrt(233.15 / 358.15), rel=1e-12)


@pytest.mark.parametrize("c_hold, temp_c, gain", [
    (400.0, 85.0, 2.0),
    (0.0, 85.0, 2.0),
    (400e-15, -300.0, 2.0),
    (400e-15, 85.0, 0.0),
    (400e-15, 85.0, -2.0),
    (None, 85.0, 2.0),
    (400e-15, float("nan"), 2.0),
])
def test_ktc_rejects(c_hold, temp_c, gain):
    with pytest.raises(MeasureError):
        ktc_input_rms(c_hold, temp_c, gain)


def test_total_noise():
    assert total_input_noise_uvrms(200e-6, 150e-6) == pytest.approx(250.0, rel=1e-12)
    assert total_input_noise_uvrms(150e-6, 200e-6) == pytest.approx(250.0, rel=1e-12)
    assert total_input_noise_uvrms(0.0, 78.6e-6) == pytest.approx(78.6, rel=1e-12)


@pytest.mark.parametrize("track, ktc", [(0.0, 0.0), (-1e-6, 1e-6), (None, 1e-6), (1e-6, float("inf"))])
def test_total_noise_rejects(track, ktc):
    with pytest.raises(MeasureError):
        total_input_noise_uvrms(track, ktc)
