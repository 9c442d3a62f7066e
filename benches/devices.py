"""The kit MOS devices of a circuit, flattened to the node names that ngspice gives them."""

import dataclasses
import re

OTHER_KIT_DEVICES = re.compile(r"sg13_\w+|cap_\w*cmim|cparasitic|rppd|rhigh|rsil|[np]tap1|d\w*antenna")
CLASSES = {"sg13_hv_nmos": "hvn", "sg13_hv_pmos": "hvp", "sg13_lv_nmos": "lvn", "sg13_lv_pmos": "lvp"}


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


def gate_measures(devices, prefix="vg", start=0.0):
    """For each device, a behavioural source that follows its largest gate voltage against
    either channel end, and a .meas of its peak from START on. The sources drive nodes of their own and
    load nothing; ngspice allows too few par() calls to write this as .meas expressions."""
    lines = []
    for index, device in enumerate(devices):
        gate, drain, source = map(_voltage, (device.gate, device.drain, device.source))
        lines.append(f"b{prefix}{index} {prefix}_{index} 0 v=max(abs({gate}-{source}),abs({gate}-{drain}))")
        lines.append(f".meas tran {prefix}{index} max v({prefix}_{index}) from={start:.6e}")
    return lines


def nodes(devices, prefix="vg"):
    return [f"{prefix}_{index}" for index in range(len(devices))]


def worst(devices, values, prefix="vg"):
    """{class: (largest gate voltage, device)} from the measured values."""
    found = {}
    for index, device in enumerate(devices):
        key = f"{prefix}{index}"
        if key not in values:
            raise NetlistError(f"no measured gate voltage for {device.path}")
        if device.kind not in found or values[key] > found[device.kind][0]:
            found[device.kind] = (values[key], device.path)
    return found
