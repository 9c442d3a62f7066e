"""The kit MOS devices of a circuit, flattened to the node names that ngspice gives them."""

import dataclasses
import re

OTHER_KIT_DEVICES = re.compile(r"sg13_\w+|cap_\w*cmim|cparasitic|rppd|rhigh|rsil|[np]tap1|d\w*antenna")
CLASSES = {"sg13_hv_nmos": "hvn", "sg13_hv_pmos": "hvp", "sg13_lv_nmos": "lvn", "sg13_lv_pmos": "lvp"}
MODELS = {kind: model for model, kind in CLASSES.items()}
SUPPLY = {"hvn": "vdda", "hvp": "vdda", "lvn": "vddl", "lvp": "vddl"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the text."""
    found, inside = {}, None
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt with no name: {line!r}")
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            inside = None
        elif inside and first[0] == "x":
            if len(words) < 3:
                raise NetlistError(f"an instance with no nodes: {line!r}")
            found[inside][1].append((first, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def flatten(parts, model, instance, nets, prefix=""):
    """Every kit MOS under INSTANCE of MODEL, whose ports are tied to the parent's NETS."""
    if model not in parts:
        raise NetlistError(f"no .subckt {model}")
    ports, elements = parts[model]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance} gives {len(nets)} nodes to {model}, which has {len(ports)} ports")
    path = f"{prefix}{instance}"
    local = dict(zip(ports, nets))

    def net(name):
        return local.get(name, name if name in ("0", "gnd") else f"{path}.{name}")

    for name, nodes, child in elements:
        if child in CLASSES:
            drain, gate, source = map(net, nodes[:3])
            yield Device(f"{path}.{name}", CLASSES[child], drain, gate, source)
        elif child in parts:
            yield from flatten(parts, child, name, [net(node) for node in nodes], f"{path}.")
        elif not OTHER_KIT_DEVICES.fullmatch(child):
            raise NetlistError(f"{path}.{name} uses {child}, which is neither a kit MOS nor a known .subckt")


def _voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def mismatch_vector(device):
    """ngspice's name of the threshold draw of a kit MOS: the model's own device sits inside its subcircuit."""
    return f"@n.{device.path}.n{MODELS[device.kind]}[delvto]"


def _pair(first, second):
    return tuple(sorted((first, second)))


def device_pairs(device):
    """The node pairs of a device's gate voltages (gate to either channel end) and of its channel."""
    gate = {_pair(device.gate, device.source), _pair(device.gate, device.drain)}
    return gate, {_pair(device.drain, device.source)}


def pairs(devices):
    """Every node pair whose voltage some device's |V_GS| or |V_DS| needs, each once, in a fixed order."""
    found = []
    for device in devices:
        gate, channel = device_pairs(device)
        for pair in sorted(gate | channel):
            if pair not in found and pair[0] != pair[1]:
                found.append(pair)
    return found


def pair_measures(pairs, prefix="vp", start=0.0):
    """For each node pair a behavioural source that follows |V(a) - V(b)| on a node of its own, and a
    .meas of its peak from START on. The sources load nothing; ngspice allows too few par() calls
    to write this as .meas expressions."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines.append(f"b{prefix}{index} {prefix}_{index} 0 v=abs({_voltage(first)}-{_voltage(second)})")
        lines.append(f".meas tran {prefix}{index} max v({prefix}_{index}) from={start:.6e}")
    return lines


def pair_nodes(pairs, prefix="vp"):
    return [f"{prefix}_{index}" for index in range(len(pairs))]


def worst_voltages(devices, pairs, values, prefix="vp"):
    """{class: (largest |V_GS|, largest |V_DS|, device of the first, device of the second)}."""
    index = {pair: position for position, pair in enumerate(pairs)}

    def peak(pair, device):
        if pair[0] == pair[1]:
            return 0.0
        key = f"{prefix}{index[pair]}" if pair in index else None
        if key not in values:
            raise NetlistError(f"no measured voltage between {pair[0]} and {pair[1]} for {device.path}")
        return values[key]

    found = {}
    for device in devices:
        gate_pairs, channel_pairs = device_pairs(device)
        gate = max(peak(pair, device) for pair in gate_pairs)
        drain = max(peak(pair, device) for pair in channel_pairs)
        old = found.get(device.kind, (-1.0, -1.0, None, None))
        found[device.kind] = (max(gate, old[0]), max(drain, old[1]),
                              device.path if gate > old[0] else old[2], device.path if drain > old[1] else old[3])
    return found


def beyond(kind, gate, drain, vdda, vddl):
    """How far the larger of a class's |V_GS| and |V_DS| goes beyond the supply of its class (hv: VDDA, lv: VDDL)."""
    if kind not in SUPPLY:
        raise NetlistError(f"no supply for device class {kind}")
    return max(gate, drain) - (vdda if SUPPLY[kind] == "vdda" else vddl)
