# ==============================================================================
# linearity.py  Harmonic distortion of a static transfer
# ==============================================================================

import math

import numpy as np

from .checks import MeasureError, as_scalar, as_vector, check_increasing, check_same_length

POINTS = 256
MIN_POINTS_IN_SWING = 16
FLOOR_DBC = -200.0


def static_hd3_dbc(vin, vout, amplitude, center=0.0):
    """Third harmonic of a swept static transfer under a sine input, in dBc.

    The sine center + amplitude * sin(theta) is read off the transfer by linear
    interpolation at POINTS phases of one period. The sweep may run either
    way, and must cover the sine's whole swing with at least
    MIN_POINTS_IN_SWING points. A third harmonic below FLOOR_DBC reads as
    FLOOR_DBC.
    """
    vin = as_vector("vin", vin, min_length=2)
    vout = as_vector("vout", vout, min_length=2)
    check_same_length("vin", vin, "vout", vout)
    amplitude = as_scalar("amplitude", amplitude)
    center = as_scalar("center", center)
    if amplitude <= 0:
        raise MeasureError(f"amplitude must be positive, got {amplitude}")

    # Sweep direction
    if vin[-1] < vin[0]:
        vin, vout = vin[::-1], vout[::-1]
    check_increasing("vin", vin)

    # Coverage of the swing
    low, high = center - amplitude, center + amplitude
    slack = 1e-9 * max(abs(low), abs(high), amplitude)
    if low < vin[0] - slack or high > vin[-1] + slack:
        raise MeasureError(
            f"a sine of {amplitude:.6g} about {center:.6g} spans {low:.6g} to {high:.6g}, "
            f"outside the sweep from {vin[0]:.6g} to {vin[-1]:.6g}"
        )
    inside = int(np.count_nonzero((vin >= low - slack) & (vin <= high + slack)))
    if inside < MIN_POINTS_IN_SWING:
        raise MeasureError(
            f"the sweep holds {inside} points within the swing; at least {MIN_POINTS_IN_SWING} needed"
        )

    # One period of the output
    phase = 2.0 * math.pi * np.arange(POINTS) / POINTS
    drive = np.clip(center + amplitude * np.sin(phase), vin[0], vin[-1])
    response = np.interp(drive, vin, vout)
    spectrum = np.abs(np.fft.rfft(response)) / POINTS

    fundamental, third = spectrum[1], spectrum[3]
    if fundamental <= 1e-12 * max(float(np.max(np.abs(vout))), 1e-30):
        raise MeasureError("the transfer carries no fundamental; the output does not follow the input")
    if third <= 0.0:
        return FLOOR_DBC
    return max(20.0 * math.log10(third / fundamental), FLOOR_DBC)
