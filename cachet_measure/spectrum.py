# ==============================================================================
# spectrum.py  Coherent spectrum of held samples
# ==============================================================================

import math

import numpy as np

from .checks import MeasureError, as_integer, as_scalar, as_vector

MIN_SAMPLES = 16
COHERENCE_TOLERANCE = 1e-9


def _check_count(n):
    if n < MIN_SAMPLES or n % 2:
        raise MeasureError(f"record holds {n} samples; it must be even and at least {MIN_SAMPLES}")


def coherent_spectrum(samples):
    """One-sided amplitude of each bin 0 to N/2 of a rectangular-window record.

    Bin 0 is the mean and a sine of amplitude A in bin k reads A.
    """
    samples = as_vector("samples", samples)
    _check_count(samples.size)

    amplitude = np.abs(np.fft.rfft(samples)) / samples.size

    # DC and Nyquist bins have no mirror image
    amplitude[1:-1] *= 2.0
    return amplitude


def sfdr_db(samples, signal_bin=None):
    """Fundamental over the largest other non-DC bin, in dB.

    The fundamental is signal_bin when given, else the largest non-DC bin.
    """
    amplitude = coherent_spectrum(samples)
    last = amplitude.size - 1

    if signal_bin is None:
        fundamental = 1 + int(np.argmax(amplitude[1:]))
    else:
        fundamental = as_integer("signal_bin", signal_bin, 1, last)

    spurs = amplitude[1:].copy()
    spurs[fundamental - 1] = 0.0
    spur = float(np.max(spurs))
    if amplitude[fundamental] <= 0.0:
        raise MeasureError(f"bin {fundamental} holds no signal")
    if spur <= 0.0:
        raise MeasureError("no non-DC bin besides the fundamental holds any power")
    return 20.0 * math.log10(amplitude[fundamental] / spur)


def tone_bin(f_signal, f_sample, n):
    """Bin that a tone folds to in an n-sample coherent record."""
    f_signal = as_scalar("f_signal", f_signal)
    f_sample = as_scalar("f_sample", f_sample)
    n = as_integer("n", n, MIN_SAMPLES, 1 << 30)
    _check_count(n)
    if f_signal <= 0 or f_sample <= 0:
        raise MeasureError(f"frequencies must be positive (f_signal {f_signal}, f_sample {f_sample})")

    cycles = f_signal * n / f_sample
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE_TOLERANCE * max(cycles, 1.0):
        raise MeasureError(
            f"{f_signal} Hz makes {cycles!r} cycles in {n} samples at {f_sample} Hz; "
            "a coherent tone needs a whole number"
        )

    folded = whole % n
    if folded > n // 2:
        folded = n - folded
    if folded == 0:
        raise MeasureError(f"{f_signal} Hz folds onto DC at {f_sample} Hz")
    return folded
