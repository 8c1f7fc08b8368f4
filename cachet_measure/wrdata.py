# ==============================================================================
# wrdata.py  Reader for ngspice wrdata files
# ==============================================================================

import math

import numpy as np

from .checks import MeasureError


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns by name in file order, the scale first.
    """
    if path is None:
        raise MeasureError("wrdata path is missing")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read wrdata file {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    # Header
    header_number, names = numbered[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}:{header_number} holds numbers, not vector names (set wr_vecnames)")
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(
                f"{path}:{header_number} names {name} twice; a complex vector writes "
                "two columns under one name, so write its magnitude or real part instead"
            )
        seen.add(name)
    if len(names) < 2:
        raise MeasureError(f"{path}:{header_number} names the scale {names[0]} and no vector")

    # Rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} values, header names {len(names)}")
        values = []
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}:{number} holds {field!r}, not a number")
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number} holds the non-finite value {field}")
            values.append(value)
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} has a header but no rows")

    table = np.array(rows, dtype=float)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(data, names):
    """Return the named columns of read_wrdata output, in the order asked."""
    if data is None:
        raise MeasureError("wrdata columns are missing")
    if not isinstance(data, dict):
        raise MeasureError(f"wrdata columns must be a dict, got {type(data).__name__}")
    if names is None:
        raise MeasureError("column names are missing")
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no column names asked for")
    for name in names:
        if not isinstance(name, str):
            raise MeasureError(f"column name must be a string, got {name!r}")

    missing = [name for name in names if name not in data]
    if missing:
        held = ", ".join(data) or "nothing"
        raise MeasureError(f"wrdata lacks {', '.join(missing)}; it holds {held}")
    return tuple(data[name] for name in names)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
