# ==============================================================================
# netlist.py  Flattened kit transistors and their terminal voltages
# ==============================================================================

import os
import re
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from .checks import MeasureError, as_vector, check_same_length

LEAVES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}

# Kit cells holding no transistor that the vce bench judges
KIT_CELLS = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "ntap1", "ptap1", "rhigh", "rparasitic", "rppd", "rsil",
    "schottky_nbl1", "sg13_hv_svaricap",
})

HBT_KINDS = {"npn13g2": "npn13G2", "npn13g2v": "npn13G2v"}
MOS_KINDS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}

# ngspice makes every net named gnd the ground, even a subcircuit port
GROUND = ("0", "gnd")


class Device(NamedTuple):
    path: str
    model: str
    terminals: dict


class _Instance(NamedTuple):
    name: str
    nodes: tuple
    model: str
    where: str
    parameters: dict


class Capacitor(NamedTuple):
    path: str
    plus: str
    minus: str
    parameters: dict


class _Subcircuit(NamedTuple):
    name: str
    ports: tuple
    instances: list
    where: str


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _logical_lines(path, has_title):
    """Lower-cased lines with comments removed and continuations joined."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            physical = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error}") from None

    lines = []
    in_control = False
    for number, text in enumerate(physical, 1):
        if has_title and number == 1:
            continue
        text = re.sub(r";.*", "", text)
        text = re.sub(r"(^|\s)\$(\s.*)?$", "", text)
        text = text.strip().lower()
        if not text or text.startswith("*"):
            continue

        if in_control:
            in_control = not text.startswith(".endc")
            continue
        if text.startswith(".control"):
            in_control = True
            continue

        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number} continues no line")
            where, previous = lines[-1]
            lines[-1] = (where, f"{previous} {text[1:].strip()}")
            continue
        if re.match(r"\.end\b", text):
            break
        lines.append((f"{path}:{number}", text))
    return lines


def _tokens(text):
    """Fields of a line, keeping braces and quotes whole and joining name = value."""
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", text)


def _parameters(tokens):
    """The name=value fields of a line, as written."""
    return dict(token.split("=", 1) for token in tokens if "=" in token and not token.startswith("="))


def _connections(tokens, where, what):
    """Nodes and name of an X or .subckt line, dropping its parameters."""
    fields = []
    for token in tokens:
        if token == "params:" or "=" in token:
            break
        fields.append(token)
    if what == "instance":
        if len(fields) < 2:
            raise MeasureError(f"{where} X line {tokens[0]} names no subcircuit")
        return tuple(fields[1:-1]), fields[-1]
    if len(fields) < 2:
        raise MeasureError(f"{where} .subckt line names no subcircuit")
    return tuple(fields[2:]), fields[1]


def _read(paths):
    subcircuits = {}
    top = []
    global_nets = set()
    for index, path in enumerate(paths):
        current = None
        for where, text in _logical_lines(path, has_title=index == 0):
            tokens = _tokens(text)
            if not tokens:
                continue
            keyword = tokens[0]

            if keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{where} opens .subckt inside .subckt {current.name}, which is not read")
                ports, name = _connections(tokens, where, "subcircuit")
                current = _Subcircuit(name, ports, [], where)
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{where} .ends closes no .subckt")
                if len(tokens) > 1 and tokens[1] != current.name:
                    raise MeasureError(f"{where} .ends {tokens[1]} closes .subckt {current.name}")
                _define(subcircuits, current)
                current = None
            elif keyword == ".global":
                global_nets.update(tokens[1:])
            elif keyword.startswith("x"):
                nodes, model = _connections(tokens, where, "instance")
                instance = _Instance(keyword, nodes, model, where, _parameters(tokens))
                (top if current is None else current.instances).append(instance)
        if current is not None:
            raise MeasureError(f"{current.where} .subckt {current.name} has no .ends")
    return subcircuits, top, global_nets


def _define(subcircuits, subcircuit):
    earlier = subcircuits.get(subcircuit.name)
    if earlier is None:
        subcircuits[subcircuit.name] = subcircuit
        return
    same = earlier.ports == subcircuit.ports and [
        instance[:3] for instance in earlier.instances
    ] == [instance[:3] for instance in subcircuit.instances]
    if not same:
        raise MeasureError(
            f"{subcircuit.where} defines .subckt {subcircuit.name} again, "
            f"unlike at {earlier.where}"
        )


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def flatten(paths, top_instances=None):
    """Kit transistors under the top-level X lines, with ngspice instance paths and nets.

    The first path is the deck, whose first line is its title as in ngspice; the
    others are read as included files. .lib and .include lines are not followed.
    """
    return _flatten(paths, top_instances, None)


def flatten_capacitors(paths, top_instances=None):
    """The cap_cmim instances under the top-level X lines, with their nets and sizes as written."""
    capacitors = []
    _flatten(paths, top_instances, capacitors)
    for capacitor in capacitors:
        for name in ("w", "l"):
            if name not in capacitor.parameters:
                raise MeasureError(f"cap_cmim {capacitor.path} has no {name}")
    return capacitors


def _flatten(paths, top_instances, capacitors):
    if paths is None:
        raise MeasureError("netlist paths are missing")
    if isinstance(paths, (str, bytes, os.PathLike)):
        paths = [paths]
    paths = list(paths)
    if not paths:
        raise MeasureError("no netlist given")
    subcircuits, top, global_nets = _read(paths)

    if top_instances is not None:
        if isinstance(top_instances, str):
            top_instances = [top_instances]
        for name in top_instances:
            if not isinstance(name, str):
                raise MeasureError(f"top instance name must be a string, got {name!r}")
        wanted = [name.lower() for name in top_instances]
        present = {instance.name for instance in top}
        absent = [name for name in wanted if name not in present]
        if absent:
            raise MeasureError(f"no top-level instance named {', '.join(absent)}")
        top = [instance for instance in top if instance.name in wanted]

    def top_net(name):
        return "0" if name in GROUND else name

    devices = []
    for instance in top:
        _expand(instance, "", top_net, subcircuits, global_nets, (), devices, capacitors)

    paths_seen = set()
    for device in devices:
        if device.path in paths_seen:
            raise MeasureError(f"instance {device.path} appears twice")
        paths_seen.add(device.path)
    return devices


def _expand(instance, prefix, net_above, subcircuits, global_nets, stack, devices, capacitors):
    path = prefix + instance.name
    model = instance.model

    if model == "cap_cmim" and capacitors is not None:
        if len(instance.nodes) != 2:
            raise MeasureError(f"{instance.where} {instance.name} gives cap_cmim {len(instance.nodes)} nodes, it has 2")
        plus, minus = (net_above(node) for node in instance.nodes)
        capacitors.append(Capacitor(path, plus, minus, instance.parameters))
        return

    if model in LEAVES:
        terminals = LEAVES[model]
        if len(instance.nodes) != len(terminals):
            raise MeasureError(
                f"{instance.where} {instance.name} gives {model} {len(instance.nodes)} nodes, "
                f"it has {len(terminals)}"
            )
        nets = {terminal: net_above(node) for terminal, node in zip(terminals, instance.nodes)}
        devices.append(Device(path, model, nets))
        return
    if model in KIT_CELLS:
        return
    if model not in subcircuits:
        raise MeasureError(
            f"{instance.where} {instance.name} names {model}, neither a defined subcircuit nor a kit transistor"
        )

    subcircuit = subcircuits[model]
    if model in stack:
        chain = " > ".join(stack + (model,))
        raise MeasureError(f"{instance.where} {instance.name} closes a loop of subcircuits: {chain}")
    if len(instance.nodes) != len(subcircuit.ports):
        raise MeasureError(
            f"{instance.where} {instance.name} gives {model} {len(instance.nodes)} nodes, "
            f"its .subckt at {subcircuit.where} has {len(subcircuit.ports)} ports"
        )

    ports = {}
    for port, node in zip(subcircuit.ports, instance.nodes):
        ports.setdefault(port, net_above(node))

    def net_within(name):
        if name in GROUND:
            return "0"
        if name in global_nets:
            return name
        if name in ports:
            return ports[name]
        return f"{path}.{name}"

    for child in subcircuit.instances:
        _expand(child, path + ".", net_within, subcircuits, global_nets, stack + (model,), devices, capacitors)


# ------------------------------------------------------------------------------
# Terminal voltages
# ------------------------------------------------------------------------------

def terminal_waveforms(devices, vectors):
    """Terminal voltages of each device by path, from raw-file vectors.

    Node voltages are looked up as v(node), the name ngspice gives them in a raw
    file. Node 0 reads as zeros as long as the first vector (the scale).
    """
    if devices is None:
        raise MeasureError("device list is missing")
    devices = list(devices)
    if not devices:
        raise MeasureError("device list is empty")
    if vectors is None:
        raise MeasureError("raw vectors are missing")
    if not isinstance(vectors, Mapping) or not vectors:
        raise MeasureError("raw vectors must be a non-empty mapping of names to arrays")

    scale_name = next(iter(vectors))
    scale = as_vector(scale_name, vectors[scale_name])
    ground = np.zeros(scale.size)
    cache = {"0": ground}

    def voltage(node):
        if node not in cache:
            name = f"v({node})"
            if name not in vectors:
                return None
            array = as_vector(name, vectors[name])
            check_same_length(scale_name, scale, name, array)
            cache[node] = array
        return cache[node]

    waveforms = {}
    for device in devices:
        if not isinstance(device, Device):
            raise MeasureError(f"device must be a Device, got {device!r}")
        arrays = {}
        for terminal, node in device.terminals.items():
            array = voltage(node)
            if array is None:
                raise MeasureError(
                    f"raw vectors lack v({node}), terminal {terminal} of {device.path}"
                )
            arrays[terminal] = array
        waveforms[device.path] = arrays
    return waveforms


def npn_table(devices, vectors):
    """vce and vbe of every HBT, as device_extremes takes them."""
    chosen = [device for device in _as_list(devices) if device.model in HBT_KINDS]
    if not chosen:
        raise MeasureError("device list holds no npn13G2 or npn13G2v")
    waveforms = terminal_waveforms(chosen, vectors)
    table = {}
    for device in chosen:
        terminal = waveforms[device.path]
        table[device.path] = {
            "kind": HBT_KINDS[device.model],
            "vce": terminal["c"] - terminal["e"],
            "vbe": terminal["b"] - terminal["e"],
        }
    return table


def mos_table(devices, vectors):
    """Terminal-pair voltages of every MOS, as largest_terminal_voltage takes them."""
    chosen = [device for device in _as_list(devices) if device.model in MOS_KINDS]
    if not chosen:
        raise MeasureError("device list holds no kit MOS")
    waveforms = terminal_waveforms(chosen, vectors)
    table = {}
    for device in chosen:
        terminal = waveforms[device.path]
        table[device.path] = {
            "kind": MOS_KINDS[device.model],
            "vgs": terminal["g"] - terminal["s"],
            "vgd": terminal["g"] - terminal["d"],
            "vgb": terminal["g"] - terminal["b"],
            "vds": terminal["d"] - terminal["s"],
        }
    return table


def _as_list(devices):
    if devices is None:
        raise MeasureError("device list is missing")
    devices = list(devices)
    for device in devices:
        if not isinstance(device, Device):
            raise MeasureError(f"device must be a Device, got {device!r}")
    return devices
