# ==============================================================================
# test_measure_feedthrough.py  Tests of the tone fit and feedthrough ratio
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, feedthrough_db, tone_amplitude

F_INPUT = 980e6
F_CLOCK = 1e9


def clustered_grid(span, fine=0.5e-12, coarse=10e-12):
    """Fine steps in the first 100 ps of each clock period, as around a clock edge."""
    time = [0.0]
    while time[-1] < span:
        phase = time[-1] % (1 / F_CLOCK)
        time.append(time[-1] + (fine if phase < 100e-12 else coarse))
    time[-1] = span
    return np.array(time)


def test_tone_beside_clock_on_clustered_grid():
    time = clustered_grid(50e-9)
    value = (0.9 + 2.2e-3 * np.sin(2 * np.pi * F_INPUT * time + 0.7)
             + 0.05 * np.cos(2 * np.pi * F_CLOCK * time)
             + 0.02 * np.sin(2 * np.pi * 2 * F_CLOCK * time + 0.3))
    assert tone_amplitude(time, value, F_INPUT) == pytest.approx(2.2e-3, rel=1e-4)


@pytest.mark.parametrize("sine, cosine", [(3e-3, 4e-3), (-4e-3, 3e-3), (0.0, -5e-3)])
def test_amplitude_independent_of_phase(sine, cosine):
    time = np.linspace(0.0, 10e-9, 2001)
    phase = 2 * np.pi * F_INPUT * time
    value = -0.3 + sine * np.sin(phase) + cosine * np.cos(phase)
    assert tone_amplitude(time, value, F_INPUT) == pytest.approx(5e-3, rel=1e-6)


def test_four_cycles_suffice():
    time = np.linspace(0.0, 4 / F_INPUT, 401)
    value = 0.01 * np.sin(2 * np.pi * F_INPUT * time + 1.0) + 0.2
    assert tone_amplitude(time, value, F_INPUT) == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("time, value, frequency", [
    (np.linspace(0.0, 3.9 / F_INPUT, 400), np.zeros(400), F_INPUT),
    (np.linspace(0.0, 10e-9, 15), np.zeros(15), F_INPUT),
    (np.linspace(0.0, 10e-9, 400), np.zeros(400), 0.0),
    (np.linspace(0.0, 10e-9, 400), np.zeros(400), None),
    (np.linspace(0.0, 10e-9, 400), np.zeros(399), F_INPUT),
    (np.linspace(10e-9, 0.0, 400), np.zeros(400), F_INPUT),
    (np.linspace(0.0, 10e-9, 400), np.full(400, np.nan), F_INPUT),
    (None, np.zeros(400), F_INPUT),
    (np.linspace(0.0, 10e-9, 400), None, F_INPUT),
    (np.linspace(0.0, 10e-9, 400).reshape(20, 20), np.zeros((20, 20)), F_INPUT),
])
def test_tone_amplitude_rejects(time, value, frequency):
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, frequency)


def test_feedthrough_db():
    assert feedthrough_db(0.4 * 10 ** (-50 / 20), 0.4) == pytest.approx(-50.0, abs=1e-9)
    assert feedthrough_db(0.2) == pytest.approx(-6.0206, abs=1e-4)
    assert feedthrough_db(4e-3, 0.4) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("amplitude, full_scale", [
    (0.0, 0.4), (-1e-3, 0.4), (1e-3, 0.0), (1e-3, -0.4), (None, 0.4), (1e-3, float("nan")),
])
def test_feedthrough_db_rejects(amplitude, full_scale):
    with pytest.raises(MeasureError):
        feedthrough_db(amplitude, full_scale)
