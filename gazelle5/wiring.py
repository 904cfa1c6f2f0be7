"""Effective wiring resistance of the drawn cells' current and RF paths.

Magic's resistance extraction splits a net into pieces NET__SUFFIX joined by wiring
resistors, and puts each device terminal on the piece under it. A path runs from the
terminals of one device group (the fingers of M1, the four C_d plates) to a port, or
to another group. Its effective resistance is the series resistance that dissipates
the same power when the group's current divides equally among its terminals, as it
does among equal fingers:

    R = (mean V over the near terminals - mean V over the far terminals) / I

with I/N driven into each of the N near terminals and I/M drawn out of each of the M
far ones. It comes from nodal analysis of the wiring resistors alone; devices and
capacitors carry no current here.
"""

from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from gazelle5 import MeasureError
from gazelle5.probes import net, subcircuit


@dataclass
class Element:
    name: str
    model: str
    nodes: list


@dataclass
class Path:
    name: str
    near: list
    far: list
    budget_ohm: float
    about: str


def value(text):
    """A SPICE number with its scale suffix."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def read(text, cell):
    """The cell's devices and its wiring resistors (name, node a, node b, ohms)."""
    devices, resistors = [], []
    for line in subcircuit(text, cell):
        words = line.split()
        if line.startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "r":
            if len(words) < 4:
                raise MeasureError(f"{cell}: resistor line with no value: {line}")
            ohms = value(words[3])
            if ohms <= 0:
                raise MeasureError(f"{cell}: resistor {words[0]} of {ohms} ohm")
            resistors.append((words[0], words[1].lower(), words[2].lower(), ohms))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            devices.append(Element(words[0].lower(), plain[-1].lower(), [node.lower() for node in plain[:-1]]))
        elif kind != "c":
            raise MeasureError(f"{cell}: unread line: {line}")
    return devices, resistors


def effective(resistors, near, far):
    """Effective resistance from the near terminals to the far ones (see the module's note)."""
    if not near or not far:
        raise MeasureError("a path needs terminals at both ends")
    nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)} | set(near) | set(far))
    index = {node: k for k, node in enumerate(nodes)}
    rows, cols, data = [], [], []
    for _, a, b, ohms in resistors:
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        data += [g, g, -g, -g]
    size = len(nodes)
    matrix = coo_matrix((data, (rows, cols)), shape=(size, size)).tocsr()
    _, part = connected_components(abs(matrix), directed=False)
    parts = {part[index[node]] for node in (*near, *far)}
    if len(parts) != 1:
        raise MeasureError(f"no wiring joins {sorted(set(near))[:3]} to {sorted(set(far))[:3]}")
    drive = np.zeros(size)
    for node in near:
        drive[index[node]] += 1.0 / len(near)
    for node in far:
        drive[index[node]] -= 1.0 / len(far)
    # one node of the part at 0 V; nodes outside the part are left out
    keep = [k for k in range(size) if part[k] == part[index[far[0]]] and k != index[far[0]]]
    volts = np.zeros(size)
    if keep:
        volts[keep] = spsolve(matrix[keep][:, keep].tocsc(), drive[keep])
    return float(np.mean([volts[index[node]] for node in near]) - np.mean([volts[index[node]] for node in far]))


def terminals(group, on):
    """Each device's terminal whose net is on, one a device."""
    found = []
    for device in group:
        hits = [node for node in device.nodes if net(node) == on]
        if not hits:
            raise MeasureError(f"{device.name} has no terminal on {on}")
        found.append(hits[0])
    return found


def mos(devices, model, gate, drain, source):
    """Fingers of one MOS group: the model, the gate's net and the two channel nets."""
    return [device for device in devices
            if device.model == model and net(device.nodes[1]) == gate
            and {net(device.nodes[0]), net(device.nodes[2])} == {drain, source}]


def group(name, found):
    if not found:
        raise MeasureError(f"no {name} in the netlist")
    return found


# Budgets from each device group's terminals to its port (design notes, wiring resistance)
def core_paths(devices):
    m1 = group("M1", mos(devices, "sg13_lv_nmos", "g", "d", "vss"))
    m2 = group("M2", mos(devices, "sg13_lv_pmos", "gp", "d", "vdd"))
    cd = group("C_d", [device for device in devices if device.model == "cap_cmim"
                       and [net(node) for node in device.nodes] == ["d", "vss"]])
    return [
        Path("core_m1_source", terminals(m1, "vss"), ["vss"], 0.3, "M1's sources to vss"),
        Path("core_m1_drain", terminals(m1, "d"), ["d"], 0.3, "M1's drains to d"),
        Path("core_m1_gate", [device.nodes[1] for device in m1], ["g"], 0.5, "M1's gates to g"),
        Path("core_m2_source", terminals(m2, "vdd"), ["vdd"], 0.3, "M2's sources to vdd"),
        Path("core_m2_drain", terminals(m2, "d"), ["d"], 0.3, "M2's drains to d"),
        Path("core_cd_top", [device.nodes[0] for device in cd], ["d"], 0.1, "C_d's top plates to d"),
        Path("core_cd_bottom", [device.nodes[1] for device in cd], ["vss"], 0.1, "C_d's bottom plates to vss"),
    ]


def band_paths(devices):
    paths = []
    for drain in ("s0", "s1a", "s1b"):
        switch = [device for device in devices if device.model == "sg13_lv_nmos"
                  and {net(device.nodes[0]), net(device.nodes[2])} == {drain, "vss"}]
        group(f"switch on {drain}", switch)
        plate = group(f"unit capacitor on {drain}", [device.nodes[1] for device in devices
                                                      if device.model == "cap_cmim" and net(device.nodes[1]) == drain])
        paths.append(Path(f"band_{drain}_source", terminals(switch, "vss"), ["vss"], 1.0,
                          f"the {drain} switch's sources to vss"))
        paths.append(Path(f"band_{drain}_plate", plate, terminals(switch, drain), 1.0,
                          f"the {drain} unit's bottom plate to its switch's drains"))
    return paths


def buffer_paths(devices):
    paths = []
    stages = (("s1", "n1", "p1"), ("s2", "n2", "p2"), ("out", "og", "og"))
    for drain, n_gate, p_gate in stages:
        n = group(f"NMOS on {drain}", mos(devices, "sg13_lv_nmos", n_gate, drain, "vss"))
        p = group(f"PMOS on {drain}", mos(devices, "sg13_lv_pmos", p_gate, drain, "vdd"))
        paths.append(Path(f"buffer_{drain}_nsource", terminals(n, "vss"), ["vss"], 1.0,
                          f"the NMOS sources of the stage on {drain} to vss"))
        paths.append(Path(f"buffer_{drain}_psource", terminals(p, "vdd"), ["vdd"], 1.0,
                          f"the PMOS sources of the stage on {drain} to vdd"))
    n = mos(devices, "sg13_lv_nmos", "og", "out", "vss")
    p = mos(devices, "sg13_lv_pmos", "og", "out", "vdd")
    paths.append(Path("buffer_out_drain", terminals(n + p, "out"), ["out"], 1.0,
                      "the output inverter's drains to out"))
    return paths


CELLS = {"gazelle5_core": core_paths, "gazelle5_band": band_paths, "gazelle5_buffer": buffer_paths}


def table(text, cell):
    """(path, ohms) for every path of the cell."""
    devices, resistors = read(text, cell)
    if not resistors:
        raise MeasureError(f"{cell} has no wiring resistors: not a resistance extraction")
    return [(path, effective(resistors, path.near, path.far)) for path in CELLS[cell](devices)]
