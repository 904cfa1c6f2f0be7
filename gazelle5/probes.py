"""Names of the core's and the buffer's devices in a netlist, schematic or extracted.

The extracted core has every finger of M1 and M2 as a device of its own, numbered
by the extractor. With resistance extraction a net's pieces are NET__SUFFIX, and a
terminal counts as on NET. Benches that read a device's operating point take one instance in
the normal orientation and the instance count, from the very netlist they simulate.
The extractor also splits the buffer's R_fb into segments, and the pdown bench reads
the current of the segment at fb.
"""

import re
from dataclasses import dataclass

from gazelle5 import MeasureError

# terminal order of the kit's MOS subcircuits: drain gate source bulk
ROLES = {
    "m1": ("sg13_lv_nmos", ("d", "g", "vss")),
    "m2": ("sg13_lv_pmos", ("d", "gp", "vdd")),
}


@dataclass
class Device:
    name: str
    instances: int


def subcircuit(text, cell):
    """Lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return [line for line in found[1].splitlines() if line.strip() and not line.startswith("*")]


def net(node):
    """The net that a node of the resistance-extracted netlist is a piece of."""
    return node.lower().split("__")[0]


def width(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "w":
            return value.lower()
    return None


def core(text, cell="gazelle5_core"):
    """M1 and M2 of the core: one instance in the normal orientation and the instance count.

    Every instance of a role must have the same width, so that the count scales one
    instance's operating point to the whole device.
    """
    lines = subcircuit(text, cell)
    result = {}
    for role, (model, (drain, gate, source)) in ROLES.items():
        normal, count, widths = None, 0, set()
        for line in lines:
            words = line.split()
            if len(words) < 6 or words[5].lower() != model:
                continue
            nodes = [net(node) for node in words[1:5]]
            if nodes[1] != gate or {nodes[0], nodes[2]} != {drain, source}:
                continue
            count += 1
            widths.add(width(words[6:]))
            if normal is None and nodes[0] == drain and nodes[2] == source:
                normal = words[0].lower()
        if normal is None:
            raise MeasureError(f"{cell} has no {model} with drain {drain}, gate {gate} and source {source}")
        if len(widths) != 1:
            raise MeasureError(f"{cell}: the {model} instances of {role} differ in width ({sorted(map(str, widths))})")
        result[role] = Device(normal, count)
    return result


def control(devices, prefix="xcore"):
    """ngspice control lines that name one instance of each device for @NAME[param],
    with the instance count that scales it to the whole device."""
    lines = [".control"]
    for role, device in devices.items():
        model = ROLES[role][0]
        lines.append(f"set {role}_device = n.{prefix}.{device.name}.n{model}")
        lines.append(f"set {role}_instances = {device.instances}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


@dataclass
class Resistor:
    segments: list
    name: str
    sign: int


def feedback_resistor(text, cell="gazelle5_buffer", start="og", end="fb", model="rppd"):
    """The chain of rppd segments from og to fb, and the segment at fb.

    The chain's inner nets must join exactly two segments and nothing else but wiring
    capacitors, which carry no current on average. The sign
    turns the segment's ibody, which runs from its second terminal to its first, into
    the current from og towards fb.
    """
    lines = subcircuit(text, cell)
    segments, nets = {}, {}
    for line in lines:
        words = line.split()
        if len(words) < 2:
            continue
        name = words[0].lower()
        if name.startswith("c"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
        for node in set(nodes):
            nets.setdefault(node, set()).add(name)
        if len(words) >= 5 and words[4].lower() == model:
            segments[name] = (words[1].lower(), words[2].lower())

    at_end = [name for name, ends in segments.items() if end in ends]
    if len(at_end) != 1:
        raise MeasureError(f"{cell}: {len(at_end)} {model} segments on {end}, exactly one needed")
    chain, net = [at_end[0]], end
    while True:
        first, second = segments[chain[-1]]
        net = first if second == net else second
        if net == start:
            break
        onward = [name for name in nets.get(net, ()) if name not in chain]
        if len(nets[net]) != 2 or len(onward) != 1 or onward[0] not in segments:
            raise MeasureError(f"{cell}: the {model} chain from {end} ends on {net}, which is not {start}")
        chain.append(onward[0])
    name = at_end[0]
    sign = -1 if segments[name][1] == end else 1
    return Resistor(chain[::-1], name, sign)


def resistor_control(resistor, prefix="xbuf", role="rfb"):
    """ngspice control lines that name R_fb's segment at fb for @NAME[ibody], with its sign."""
    return "\n".join([".control",
                      f"set {role}_device = n.{prefix}.{resistor.name}.nr1",
                      f"set {role}_sign = {resistor.sign}",
                      ".endc"]) + "\n"
