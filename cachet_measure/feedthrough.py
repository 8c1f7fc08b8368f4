# ==============================================================================
# feedthrough.py  Hold-mode feedthrough of an input tone
# ==============================================================================

import math

import numpy as np

from .checks import MeasureError, as_scalar, as_vector, check_increasing, check_same_length

MIN_CYCLES = 4
FULL_SCALE_OUT_PEAK = 0.4


def tone_amplitude(time, value, frequency):
    """Peak amplitude of the tone at frequency, fitted with an offset.

    Each point is weighted by the time it stands for, so the dense steps that
    ngspice takes around clock edges do not pull the fit.
    """
    time = as_vector("time", time, min_length=4)
    value = as_vector("value", value, min_length=4)
    check_same_length("time", time, "value", value)
    check_increasing("time", time)
    frequency = as_scalar("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")

    # Span and point density
    span = time[-1] - time[0]
    cycles = span * frequency
    if cycles < MIN_CYCLES * (1 - 1e-9):
        raise MeasureError(f"span holds {cycles:.3g} cycles of {frequency} Hz; at least {MIN_CYCLES} needed")
    widest = float(np.max(np.diff(time)))
    if widest >= 0.5 / frequency:
        raise MeasureError(f"time step of {widest} s is too coarse for {frequency} Hz")

    # Trapezoid weights
    weight = np.empty_like(time)
    weight[1:-1] = 0.5 * (time[2:] - time[:-2])
    weight[0] = 0.5 * (time[1] - time[0])
    weight[-1] = 0.5 * (time[-1] - time[-2])
    root = np.sqrt(weight)

    phase = 2.0 * math.pi * frequency * (time - time[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    if rank < 3:
        raise MeasureError("sine, cosine and offset cannot be told apart on this time grid")
    return float(math.hypot(solution[0], solution[1]))


def feedthrough_db(amplitude_out, full_scale_out_peak=FULL_SCALE_OUT_PEAK):
    """Output tone over the full-scale output peak, in dB."""
    amplitude_out = as_scalar("amplitude_out", amplitude_out)
    full_scale_out_peak = as_scalar("full_scale_out_peak", full_scale_out_peak)
    if full_scale_out_peak <= 0:
        raise MeasureError(f"full_scale_out_peak must be positive, got {full_scale_out_peak}")
    if amplitude_out <= 0:
        raise MeasureError(f"amplitude_out must be positive, got {amplitude_out}")
    return 20.0 * math.log10(amplitude_out / full_scale_out_peak)
