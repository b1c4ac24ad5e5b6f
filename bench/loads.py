# ---------------------------------------------------------------------------
# loads.py    gate loads of the slice's other wires
# ---------------------------------------------------------------------------
"""Gate loads that the lane hangs on shared nets for the wires it does not simulate.

A net of a level subcircuit is followed down through every instance to the
transistors whose gate it reaches. Those gates are copied, widened by the
number of wires left out, with drain, source and body on their own rail, so
the shared driver charges the same gate area as in the slice.
"""

import re
from collections import Counter

FET = re.compile(r"sky130_fd_pr__([np])fet_\w+")


class NetlistError(ValueError):
    pass


def parse(text):
    """Subcircuits of a SPICE text: name -> (ports, [instance tokens])."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and head.startswith("x"):
            current[2].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subckts


def split_instance(tokens):
    """Nodes, cell name and parameters of an X line."""
    words = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return words[:-1], words[-1], params


def gates(subckts, name, net, depth=0):
    """Counter of (polarity, model, w, l, nf) for every gate that net reaches inside subckt name."""
    if depth > 20:
        raise NetlistError(f"subcircuits nest too deep at {name}")
    if name not in subckts:
        raise NetlistError(f"no subcircuit {name}")
    ports, instances = subckts[name]
    found = Counter()
    for tokens in instances:
        nodes, cell, params = split_instance(tokens)
        fet = FET.fullmatch(cell)
        if fet:
            if len(nodes) != 4:
                raise NetlistError(f"{tokens[0]} in {name} has {len(nodes)} nodes")
            if nodes[1] == net:
                key = (fet[1], cell, float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
                found[key] += int(float(params.get("m", 1)))
            continue
        if cell.startswith("sky130_"):
            continue
        if cell not in subckts:
            raise NetlistError(f"{tokens[0]} in {name} uses unknown cell {cell}")
        inner_ports = subckts[cell][0]
        if len(inner_ports) != len(nodes):
            raise NetlistError(f"{tokens[0]} in {name} gives {len(nodes)} nodes to {cell} of {len(inner_ports)} ports")
        for node, port in zip(nodes, inner_ports):
            if node == net:
                found.update(gates(subckts, cell, port, depth + 1))
    return found


def load_lines(found, net, copies, prefix, vdd="vdd", vss="vss"):
    """Transistor lines copying the gates found, times copies, as m on one kit device."""
    lines = []
    for index, ((polarity, cell, width, length, fingers), count) in enumerate(sorted(found.items())):
        rail = vss if polarity == "n" else vdd
        total = copies * count
        lines.append(f"x{prefix}{index} {rail} {net} {rail} {rail} {cell} w={width:.4g} l={length:.4g} nf={fingers} m={total}")
    return lines
