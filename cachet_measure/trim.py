# ==============================================================================
# trim.py  Tester binary search for the trim codes
# ==============================================================================

from typing import NamedTuple

from .checks import MeasureError, as_integer, as_scalar


class TrimResult(NamedTuple):
    code: int
    probes: list


class _Transfer:
    """Transfer measured code by code, each code probed once."""

    def __init__(self, measure, label, bits):
        if not callable(measure):
            raise MeasureError(f"{label} measure must be callable, got {measure!r}")
        self.measure = measure
        self.label = label
        self.top = (1 << as_integer("bits", bits, 1, 16)) - 1
        self.probes = []
        self.values = {}
        self.rising = None

    def __call__(self, code):
        if code not in self.values:
            value = as_scalar(f"{self.label} at code {code}", self.measure(code))
            self.probes.append((code, value))
            self.values[code] = value
            if self.rising is not None:
                self.check_monotonic()
        return self.values[code]

    def check_monotonic(self):
        ordered = sorted(self.values.items())
        for (code_a, value_a), (code_b, value_b) in zip(ordered, ordered[1:]):
            if (value_b < value_a) if self.rising else (value_b > value_a):
                raise MeasureError(
                    f"{self.label} is not monotonic: code {code_a} gives {value_a:.6g}, "
                    f"code {code_b} gives {value_b:.6g}, ends give "
                    f"{self.values[0]:.6g} and {self.values[self.top]:.6g}"
                )


def _bracket(transfer, target):
    """Codes on either side of the target, or an end code and None if none brackets it."""
    first = transfer(0)
    last = transfer(transfer.top)
    if first == last:
        raise MeasureError(f"{transfer.label} does not move: both end codes give {first:.6g}")
    transfer.rising = last > first
    sign = 1.0 if transfer.rising else -1.0

    def error(code):
        return sign * (transfer(code) - target)

    if error(0) >= 0:
        return 0, None
    if error(transfer.top) <= 0:
        return transfer.top, None

    # Binary search on the sign of the error
    low, high = 0, transfer.top
    while high - low > 1:
        middle = (low + high) // 2
        if error(middle) == 0:
            return middle, middle
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return low, high


def _nearest(transfer, target, low, high):
    if abs(transfer(high) - target) < abs(transfer(low) - target):
        return high
    return low


def search_offset_code(measure, bits=6):
    """Offset code whose output lies nearest zero; measure(code) gives the output in V.

    When no code crosses zero, the end code nearest zero is returned and its
    output is left in the probes.
    """
    transfer = _Transfer(measure, "offset output", bits)
    low, high = _bracket(transfer, 0.0)
    code = low if high is None else _nearest(transfer, 0.0, low, high)
    return TrimResult(code, transfer.probes)


def search_gain_code(measure_gain, target=2.0, bits=5):
    """Gain code whose gain lies nearest target; measure_gain(code) gives the gain."""
    target = as_scalar("target", target)
    transfer = _Transfer(measure_gain, "gain", bits)
    low, high = _bracket(transfer, target)
    if high is not None:
        return TrimResult(_nearest(transfer, target, low, high), transfer.probes)

    # Target at or beyond an end code
    end = low
    miss = abs(transfer(end) - target)
    if miss > 0:
        inner = 1 if end == 0 else end - 1
        step = abs(transfer(end) - transfer(inner))
        if miss > step:
            raise MeasureError(
                f"target gain {target:.6g} lies outside the end codes (code 0 gives "
                f"{transfer(0):.6g}, code {transfer.top} gives {transfer(transfer.top):.6g}); "
                f"the closest is code {end}, {miss:.4g} away, more than its step of {step:.4g}"
            )
    return TrimResult(end, transfer.probes)
