# ==============================================================================
# checks.py  Measurement error and input checks
# ==============================================================================

import numbers

import numpy as np


class MeasureError(ValueError):
    """A measurement input is missing, garbled or inconsistent."""


def as_scalar(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be one real number, got {value!r}")
    result = float(array)
    if not np.isfinite(result):
        raise MeasureError(f"{name} is not finite ({result})")
    return result


def as_integer(name, value, low, high):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    result = int(value)
    if not low <= result <= high:
        raise MeasureError(f"{name} is {result}, outside {low} to {high}")
    return result


def as_vector(name, values, min_length=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{name} must be an array of numbers, got a string")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not an array of numbers ({error})") from None
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must hold real numbers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} points, needs at least {min_length}")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} is not finite at index {bad[0]} ({array[bad[0]]})")
    return array


def check_increasing(name, array):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"{name} is not strictly increasing at index {i + 1} "
            f"({array[i]!r} then {array[i + 1]!r})"
        )


def check_same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}"
        )
