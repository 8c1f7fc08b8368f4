# ==============================================================================
# noise.py  Integrated noise and hold-capacitor kT/C
# ==============================================================================

import math
import re

import numpy as np

from .checks import MeasureError, as_scalar, as_vector, check_increasing, check_same_length

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# ngspice prints 9 significant digits, so a sweep end can miss its nominal value
EDGE_TOLERANCE = 1e-8


def integrated_rms(freq, density, f_low, f_high):
    """RMS of a noise density in V/rtHz between f_low and f_high.

    The trapezoid runs over density squared, with the end points interpolated.
    """
    freq = as_vector("freq", freq, min_length=2)
    density = as_vector("density", density, min_length=2)
    check_same_length("freq", freq, "density", density)
    check_increasing("freq", freq)
    if np.any(density < 0):
        raise MeasureError(f"density is negative at {freq[np.argmax(density < 0)]} Hz")

    f_low = as_scalar("f_low", f_low)
    f_high = as_scalar("f_high", f_high)
    if not f_low < f_high:
        raise MeasureError(f"f_low {f_low} Hz is not below f_high {f_high} Hz")
    if f_low < freq[0] * (1 - EDGE_TOLERANCE) or f_high > freq[-1] * (1 + EDGE_TOLERANCE):
        raise MeasureError(
            f"data cover {freq[0]} to {freq[-1]} Hz, not {f_low} to {f_high} Hz"
        )
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    # Band edges plus the points inside
    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate([[f_low], freq[inside], [f_high]])
    band_power = np.interp(band, freq, power)
    total = float(np.sum(0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band)))
    if total <= 0:
        raise MeasureError(f"density is zero everywhere from {f_low} to {f_high} Hz")
    return math.sqrt(total)


def ktc_input_rms(c_hold, temp_c, gain_to_hold):
    """Input-referred kT/C of a differential pair of hold capacitors of c_hold each."""
    c_hold = as_scalar("c_hold", c_hold)
    temp_c = as_scalar("temp_c", temp_c)
    gain_to_hold = as_scalar("gain_to_hold", gain_to_hold)
    if not 1e-16 <= c_hold <= 1e-9:
        raise MeasureError(f"c_hold of {c_hold} F is not a hold capacitor; give it in farads")
    if temp_c <= -ZERO_CELSIUS:
        raise MeasureError(f"temp_c of {temp_c} C is below absolute zero")
    if gain_to_hold <= 0:
        raise MeasureError(f"gain_to_hold must be positive, got {gain_to_hold}")

    kelvin = temp_c + ZERO_CELSIUS
    return math.sqrt(2.0 * BOLTZMANN * kelvin / c_hold) / gain_to_hold


def total_input_noise_uvrms(track_rms, ktc_rms):
    """Root-sum-square of track-path and kT/C noise in V rms, returned in uV rms."""
    track_rms = as_scalar("track_rms", track_rms)
    ktc_rms = as_scalar("ktc_rms", ktc_rms)
    if track_rms < 0 or ktc_rms < 0:
        raise MeasureError(f"noise cannot be negative (track {track_rms}, kT/C {ktc_rms})")
    if track_rms == 0 and ktc_rms == 0:
        raise MeasureError("both noise terms are zero")
    return 1e6 * math.hypot(track_rms, ktc_rms)


# ------------------------------------------------------------------------------
# Hold capacitance from the netlist
# ------------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 4.4u or 1e-6; expressions are refused."""
    if not isinstance(text, str):
        raise MeasureError(f"a SPICE number must be text, got {text!r}")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if match is None:
        raise MeasureError(f"{text!r} is not a plain SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cmim_coefficients(c_large, c_small, side_large_um, side_small_um):
    """Area (F/um2) and edge (F/um) terms of cap_cmim from two square reference units."""
    c_large = as_scalar("c_large", c_large)
    c_small = as_scalar("c_small", c_small)
    side_large_um = as_scalar("side_large_um", side_large_um)
    side_small_um = as_scalar("side_small_um", side_small_um)
    if not side_large_um > side_small_um > 0:
        raise MeasureError(f"reference sides {side_large_um} and {side_small_um} um must differ and be positive")
    if not c_large > c_small > 0:
        raise MeasureError(f"reference capacitances {c_large} and {c_small} F do not grow with size")

    # C = area * L^2 + edge * 4 L for each square
    matrix = np.array([[side_large_um ** 2, 4 * side_large_um], [side_small_um ** 2, 4 * side_small_um]])
    area, edge = np.linalg.solve(matrix, np.array([c_large, c_small]))
    if area <= 0:
        raise MeasureError(f"the references give a non-positive area term ({area} F/um2)")
    return float(area), float(edge)


def hold_capacitance(capacitors, node, coefficients):
    """Total cap_cmim capacitance between node and ground, in F."""
    if capacitors is None:
        raise MeasureError("capacitor list is missing")
    if not isinstance(node, str) or not node:
        raise MeasureError(f"node must be a net name, got {node!r}")
    area, edge = (as_scalar("area term", coefficients[0]), as_scalar("edge term", coefficients[1]))

    total = 0.0
    found = 0
    for capacitor in capacitors:
        if {capacitor.plus, capacitor.minus} != {node, "0"}:
            continue
        width = spice_number(capacitor.parameters["w"]) * 1e6
        length = spice_number(capacitor.parameters["l"]) * 1e6
        if width <= 0 or length <= 0:
            raise MeasureError(f"cap_cmim {capacitor.path} has a size of {width} by {length} um")
        total += area * width * length + edge * 2 * (width + length)
        found += 1
    if not found:
        raise MeasureError(f"no cap_cmim lies between {node} and ground")
    return total
