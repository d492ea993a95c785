# ==============================================================================
# hvstress.py  Terminal voltages of sg13_hv devices
# ==============================================================================
import re

import numpy as np

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(texts):
    """Map subcircuit name to (ports, instances) for every .subckt in texts.

    An instance is (name, nodes, master), all lower case.
    """
    cells = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
                continue
            if words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
                continue
            if current is not None and words[0].startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    raise ValueError(f"instance without nodes: {line}")
                current[2].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells


def hv_devices(cells, top, instance, top_nodes):
    """Flatten top and list every sg13_hv device as (path, drain, gate, source).

    Node names come out as ngspice names them (xdut.xota.n1); ground is "0".
    """
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, bound):
        ports, instances = cells[cell]
        if len(ports) != len(bound):
            raise ValueError(f"{path}: {len(bound)} nodes for {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, bound))

        def name(node):
            if node in GROUND:
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for inst, nodes, master in instances:
            if master in HV_MODELS:
                if len(nodes) != 4:
                    raise ValueError(f"{path}.{inst}: an sg13_hv device needs d g s b")
                devices.append((f"{path}.{inst}", name(nodes[0]), name(nodes[1]), name(nodes[2])))
            elif master in cells:
                walk(master, f"{path}.{inst}", [name(n) for n in nodes])

    walk(top, instance, [n if n not in GROUND else "0" for n in top_nodes])
    if not devices:
        raise ValueError(f"no sg13_hv device below {top}")
    return devices


def nodes_needed(devices):
    return sorted({n for _, d, g, s in devices for n in (d, g, s) if n != "0"})


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def worst_stress(devices, voltages):
    """Largest |VGS|, |VGD| or |VDS| over time, with the device and pair."""
    missing = [n for n in nodes_needed(devices) if n not in voltages]
    if missing:
        raise ValueError(f"voltages missing for nodes: {' '.join(missing)}")
    length = {len(v) for v in voltages.values()}
    if len(length) != 1:
        raise ValueError("voltage records differ in length")
    zero = np.zeros(length.pop())

    def volts(node):
        return zero if node == "0" else np.asarray(voltages[node], dtype=float)

    worst = (-1.0, None, None)
    for path, drain, gate, source in devices:
        d, g, s = volts(drain), volts(gate), volts(source)
        for pair, value in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            peak = float(np.max(np.abs(value)))
            if not np.isfinite(peak):
                raise ValueError(f"{path}: non-finite voltage")
            if peak > worst[0]:
                worst = (peak, path, pair)
    return worst
