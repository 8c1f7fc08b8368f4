# ==============================================================================
# rawfile.py  Reader for ngspice raw files
# ==============================================================================

import numpy as np

from .checks import MeasureError


def read_raw(path):
    """Read an ngspice raw file of real data, binary or ascii.

    Returns the vectors by name in file order, the scale first, named as ngspice
    wrote them (node voltages as v(node)). Where the file holds several plots,
    as a batch rawfile does, only the last one is returned.
    """
    if path is None:
        raise MeasureError("raw file path is missing")
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None
    if not data.strip():
        raise MeasureError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        header, position = _header(path, data, position)
        values, position = _values(path, header, data, position)
        plots.append((header, values))

    header, values = plots[-1]
    if header["complex"]:
        raise MeasureError(
            f"{path} holds complex data ({header['plotname']}); only real transient and DC plots are read"
        )
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        point, column = bad[0]
        raise MeasureError(
            f"{path} holds the non-finite value {values[point, column]} "
            f"in {header['names'][column]} at point {point}"
        )
    return {name: values[:, column].copy() for column, name in enumerate(header["names"])}


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("ascii", errors="replace").rstrip("\r"), end + 1


def _count(path, fields, key):
    if key not in fields:
        raise MeasureError(f"{path} has no '{key}' line in its header")
    text = fields[key].strip()
    if not text.isdigit():
        raise MeasureError(f"{path} has '{key}: {text}', not a count")
    return int(text)


def _header(path, data, position):
    fields = {}
    while True:
        if position >= len(data):
            raise MeasureError(f"{path} ends inside a header, before any Values or Binary line")
        line, position = _line(data, position)
        if not line.strip():
            continue
        key, colon, text = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path} holds {line.strip()[:60]!r} where a header line belongs")
        if key == "variables":
            break
        fields[key] = text.strip()

    variable_count = _count(path, fields, "no. variables")
    point_count = _count(path, fields, "no. points")
    if variable_count == 0:
        raise MeasureError(f"{path} holds no variables")
    if point_count == 0:
        raise MeasureError(f"{path} holds no points")
    if "dimensions" in fields:
        raise MeasureError(f"{path} holds a multi-dimensional plot, which is not read")
    flags = fields.get("flags", "").lower().split()

    # Variables
    names = []
    while len(names) < variable_count:
        if position >= len(data):
            raise MeasureError(f"{path} ends after {len(names)} of {variable_count} variables")
        line, position = _line(data, position)
        fields_of_line = line.split()
        if not fields_of_line:
            continue
        if len(fields_of_line) < 3 or fields_of_line[0] != str(len(names)):
            raise MeasureError(f"{path} holds {line.strip()[:60]!r} where variable {len(names)} belongs")
        names.append(fields_of_line[1])
    duplicated = sorted({name for name in names if names.count(name) > 1})
    if duplicated:
        raise MeasureError(f"{path} names {', '.join(duplicated)} twice")

    # Data format line
    while True:
        if position >= len(data):
            raise MeasureError(f"{path} has a header with no Values or Binary line")
        line, position = _line(data, position)
        if line.strip():
            break
    kind = line.strip().lower()
    if kind not in ("values:", "binary:"):
        raise MeasureError(f"{path} holds {line.strip()[:60]!r} where Values or Binary belongs")

    header = {
        "plotname": fields.get("plotname", "unnamed plot"),
        "complex": "complex" in flags,
        "names": names,
        "points": point_count,
        "binary": kind == "binary:",
    }
    return header, position


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def _values(path, header, data, position):
    variables = len(header["names"])
    points = header["points"]
    width = 2 if header["complex"] else 1

    if header["binary"]:
        size = points * variables * width * 8
        end = position + size
        if end > len(data):
            raise MeasureError(
                f"{path} is truncated: its binary block holds {len(data) - position} bytes "
                f"of the {size} that {points} points of {variables} variables need"
            )
        # ngspice writes doubles in host byte order, little-endian on this machine
        values = np.frombuffer(data[position:end], dtype="<f8").reshape(points, variables * width)
        if end < len(data) and not data[end:].lstrip().startswith(b"Title:"):
            raise MeasureError(
                f"{path} holds {len(data) - end} bytes after its binary block, "
                f"more than {points} points of {variables} variables"
            )
        return values[:, ::width].astype(float), end

    # Ascii values run to the next plot's title or the end of the file
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("ascii", errors="replace").split()
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise MeasureError(
            f"{path} holds {len(tokens)} values and point numbers where {points} points "
            f"of {variables} variables need {expected}"
        )
    values = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path} numbers point {point} as {row[0]!r}")
        for column, text in enumerate(row[1:]):
            if header["complex"]:
                text = text.split(",")[0]
            try:
                values[point, column] = float(text)
            except ValueError:
                raise MeasureError(
                    f"{path} holds {text!r} in {header['names'][column]} at point {point}, not a number"
                ) from None
    return values, end
