# ==============================================================================
# test_measure_spectrum.py  Tests of the coherent spectrum and SFDR
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, coherent_spectrum, sfdr_db, tone_bin

N = 64
SIGNAL = 0.4 * 10 ** (-1 / 20)


def record(*tones, offset=0.0, n=N):
    """Sum of (bin, amplitude, phase) tones on an n-sample record."""
    k = np.arange(n)
    samples = np.full(n, offset)
    for bin_, amplitude, phase in tones:
        samples += amplitude * np.cos(2 * np.pi * bin_ * k / n + phase)
    return samples


def dbc(level_db):
    return SIGNAL * 10 ** (level_db / 20)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_amplitudes_per_bin():
    samples = record((31, SIGNAL, 0.3), (5, 0.01, 1.0), (32, 0.002, 0.0), offset=0.7)
    amplitude = coherent_spectrum(samples)
    assert amplitude.size == N // 2 + 1
    assert amplitude[0] == pytest.approx(0.7, rel=1e-12)
    assert amplitude[31] == pytest.approx(SIGNAL, rel=1e-12)
    assert amplitude[5] == pytest.approx(0.01, rel=1e-12)
    assert amplitude[32] == pytest.approx(0.002, rel=1e-12)
    others = np.delete(amplitude, [0, 5, 31, 32])
    assert np.max(others) < 1e-14


def test_other_record_lengths():
    amplitude = coherent_spectrum(record((3, 0.25, 0.0), n=16))
    assert amplitude.size == 9
    assert amplitude[3] == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("samples", [
    None,
    [],
    np.zeros(15),
    np.zeros(63),
    np.zeros(14),
    np.zeros((8, 8)),
    np.where(np.arange(N) == 7, np.nan, 0.0),
    ["0.1"] * N,
])
def test_spectrum_garbled(samples):
    with pytest.raises(MeasureError):
        coherent_spectrum(samples)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

def test_known_spur():
    samples = record((31, SIGNAL, 0.2), (29, dbc(-55), 1.1), offset=0.5)
    assert sfdr_db(samples) == pytest.approx(55.0, abs=0.01)
    assert sfdr_db(samples, signal_bin=31) == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("spurs", [
    [(3, dbc(-55), 0.4), (29, dbc(-61), 2.0)],
    [(3, dbc(-61), 0.4), (29, dbc(-55), 2.0)],
    [(32, dbc(-55), 0.0), (1, dbc(-70), 0.0)],
])
def test_largest_spur_in_either_order(spurs):
    samples = record((31, SIGNAL, 0.0), *spurs)
    assert sfdr_db(samples) == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("fundamental, spur", [(1, 20), (20, 1)])
def test_fundamental_found_below_or_above_spur(fundamental, spur):
    samples = record((fundamental, SIGNAL, 0.0), (spur, dbc(-48), 0.0))
    assert sfdr_db(samples) == pytest.approx(48.0, abs=0.01)


def test_spur_larger_than_tone():
    samples = record((31, SIGNAL, 0.0), (13, SIGNAL * 10 ** (12 / 20), 0.0))
    assert sfdr_db(samples) == pytest.approx(12.0, abs=0.01)
    assert sfdr_db(samples, signal_bin=31) == pytest.approx(-12.0, abs=0.01)


def test_dc_is_never_a_spur():
    samples = record((31, SIGNAL, 0.0), (7, dbc(-60), 0.0), offset=5 * SIGNAL)
    assert sfdr_db(samples) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("signal_bin", [0, 33, -1, 31.0, True, "31"])
def test_bad_signal_bin(signal_bin):
    samples = record((31, SIGNAL, 0.0), (7, dbc(-60), 0.0))
    with pytest.raises(MeasureError):
        sfdr_db(samples, signal_bin=signal_bin)


def test_spur_free_record():
    with pytest.raises(MeasureError, match="no non-DC bin"):
        sfdr_db(np.tile([SIGNAL, 0.0, -SIGNAL, 0.0], N // 4))


def test_sfdr_garbled():
    with pytest.raises(MeasureError):
        sfdr_db(None)
    with pytest.raises(MeasureError):
        sfdr_db(np.zeros(N))


# ------------------------------------------------------------------------------
# Tone bin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f_signal, expected", [
    (484.375e6, 31),
    (984.375e6, 1),
    (515.625e6, 31),
    (15.625e6, 1),
    (500e6, 32),
    (1484.375e6, 31),
    (546.875e6, 29),
])
def test_tone_bin(f_signal, expected):
    assert tone_bin(f_signal, 1e9, 64) == expected


@pytest.mark.parametrize("f_signal, f_sample, n", [
    (484.4e6, 1e9, 64),
    (484.375e6 * (1 + 1e-7), 1e9, 64),
    (1e9, 1e9, 64),
    (0.0, 1e9, 64),
    (-484.375e6, 1e9, 64),
    (484.375e6, 0.0, 64),
    (484.375e6, 1e9, 63),
    (484.375e6, 1e9, 8),
    (484.375e6, 1e9, 64.0),
    (None, 1e9, 64),
    ("484.375e6", 1e9, 64),
    (float("inf"), 1e9, 64),
])
def test_tone_bin_rejects(f_signal, f_sample, n):
    with pytest.raises(MeasureError):
        tone_bin(f_signal, f_sample, n)
