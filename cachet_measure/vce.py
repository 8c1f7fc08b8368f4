# ==============================================================================
# vce.py  Device voltage extremes over a transient
# ==============================================================================

from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from .checks import MeasureError, as_vector, check_same_length

HBT_KINDS = ("npn13G2", "npn13G2v")
MOS_KINDS = ("lv", "hv")
MOS_PAIRS = ("vgs", "vgd", "vgb", "vds")


class Extreme(NamedTuple):
    value: float
    device: str


class DeviceExtremes(NamedTuple):
    vce_npn13g2: Extreme
    vce_npn13g2v: Extreme
    vbe_reverse: Extreme


class TerminalExtreme(NamedTuple):
    value: float
    device: str
    pair: str


def _entries(table, kinds):
    """Devices of the given kinds, each checked for a known kind."""
    if table is None:
        raise MeasureError("device table is missing")
    if not isinstance(table, Mapping) or not table:
        raise MeasureError("device table must be a non-empty mapping of device names")
    chosen = []
    for name, entry in table.items():
        if not isinstance(name, str) or not name:
            raise MeasureError(f"device name must be a non-empty string, got {name!r}")
        if not isinstance(entry, Mapping):
            raise MeasureError(f"{name} must map to a dict of arrays")
        kind = entry.get("kind")
        if kind not in HBT_KINDS + MOS_KINDS:
            raise MeasureError(f"{name} has kind {kind!r}, not one of {', '.join(HBT_KINDS + MOS_KINDS)}")
        if kind in kinds:
            chosen.append((name, kind, entry))
    return chosen


def _arrays(name, entry, keys):
    arrays = []
    for key in keys:
        if key not in entry:
            raise MeasureError(f"{name} lacks {key}")
        arrays.append(as_vector(f"{name} {key}", entry[key]))
    for key, array in zip(keys[1:], arrays[1:]):
        check_same_length(f"{name} {keys[0]}", arrays[0], f"{name} {key}", array)
    return arrays


def device_extremes(table):
    """Largest vce of each HBT kind and largest base-emitter reverse bias, with names."""
    largest = {kind: None for kind in HBT_KINDS}
    reverse = None
    for name, kind, entry in _entries(table, HBT_KINDS):
        vce, vbe = _arrays(name, entry, ("vce", "vbe"))
        peak = float(np.max(vce))
        if largest[kind] is None or peak > largest[kind].value:
            largest[kind] = Extreme(peak, name)
        peak_reverse = float(np.max(-vbe))
        if reverse is None or peak_reverse > reverse.value:
            reverse = Extreme(peak_reverse, name)

    absent = [kind for kind in HBT_KINDS if largest[kind] is None]
    if absent:
        raise MeasureError(f"device table holds no {' or '.join(absent)} device")
    return DeviceExtremes(largest["npn13G2"], largest["npn13G2v"], reverse)


def largest_terminal_voltage(table):
    """Largest absolute terminal-pair voltage over the lv MOS devices, with device and pair."""
    largest = None
    for name, _, entry in _entries(table, ("lv",)):
        for pair, array in zip(MOS_PAIRS, _arrays(name, entry, MOS_PAIRS)):
            peak = float(np.max(np.abs(array)))
            if largest is None or peak > largest.value:
                largest = TerminalExtreme(peak, name, pair)
    if largest is None:
        raise MeasureError("device table holds no lv MOS device")
    return largest
