# ---------------------------------------------------------------------------
# ladder.py    RLGC ladder netlists, target lines and AC solver
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

Z0 = 50.0
PICOSECONDS_PER_MM = 7.0
LOSS_TANGENT = 0.1
SKIN_CORNER = 1.5e9
FIT_FREQUENCY = 2e9


# ---------------------------------------------------------------------------
# Route description
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Section:
    r0: float
    r1: float
    l1: float
    r2: float
    l2: float
    l: float
    c: float
    rd: float
    cd: float


@dataclasses.dataclass
class Route:
    name: str
    length_mm: float
    sections: int
    cell: Section
    split_ends: bool = False
    coupling_c: float = 0.0
    coupling_k: float = 0.0

    @property
    def coupled(self):
        return self.coupling_c > 0

    @property
    def series_groups(self):
        return self.sections + 1 if self.split_ends else self.sections


def route_delay(length_mm):
    return length_mm * PICOSECONDS_PER_MM * 1e-12


# ---------------------------------------------------------------------------
# Target line
# ---------------------------------------------------------------------------
def line_constants(frequency, length_mm, r_dc):
    """Series impedance and shunt admittance of the whole route, per line."""
    omega = 2 * np.pi * frequency
    inductance = Z0 * route_delay(length_mm)
    capacitance = route_delay(length_mm) / Z0
    series = r_dc * np.sqrt(1 + frequency / SKIN_CORNER) + 1j * omega * inductance
    shunt = omega * capacitance * LOSS_TANGENT + 1j * omega * capacitance
    return series, shunt


def target_s21(frequency, length_mm, r_dc):
    """S21 of the distributed line between 50 ohm ports."""
    frequency = np.asarray(frequency, dtype=float)
    series, shunt = line_constants(frequency, length_mm, r_dc)
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    a = np.cosh(gamma)
    b = impedance * np.sinh(gamma)
    c = np.sinh(gamma) / impedance
    return 2 / (2 * a + b / Z0 + c * Z0)


def target_dc_resistance(length_mm, loss_db):
    """R_dc of the target line that gives loss_db at the fit frequency."""
    low, high = 0.0, 1e3
    for _ in range(80):
        middle = 0.5 * (low + high)
        loss = -20 * np.log10(abs(target_s21(FIT_FREQUENCY, length_mm, middle)))
        low, high = (middle, high) if loss < loss_db else (low, middle)
    return 0.5 * (low + high)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
PAIRS = {"": ("p", "n"), "a_": ("ap", "an"), "b_": ("bp", "bn")}
PORTS = {line: f"{prefix}out{polarity}" for prefix, lines in PAIRS.items() for line, polarity in zip(lines, "pn")}
TITLES = {"p": "line p", "n": "line n", "ap": "neighbour a, line p", "an": "neighbour a, line n",
          "bp": "neighbour b, line p", "bn": "neighbour b, line n"}
EDGE_NOTE = ["The outer lines of the neighbour pairs take their coupling capacitance to",
             "ground, so every line of the route has about the same impedance."]


def series_node(route, line, i):
    """Node after series group i of a line, the line's far-end port after the last group."""
    return PORTS[line] if i == route.series_groups else f"{line}_{i}"


def line_elements(route, line, start):
    """Ladder of one line from node start, as (kind, name, node, node, value).

    One series group is in -R0- a -(R1 || L1)- b -(R2 || L2)- c -L- out, and
    C and the dielectric branch Rd-Cd lie from out to ground. With split ends
    the first and last groups are halves and the last one ends on the port,
    so that both ports see series elements first.
    """
    cell = route.cell
    elements = []
    node = start
    for i in range(1, route.series_groups + 1):
        scale = 0.5 if route.split_ends and i in (1, route.series_groups) else 1.0
        tag, out = f"{line}{i}", series_node(route, line, i)
        elements += [
            ("R", f"{tag}0", node, f"{out}a", scale * cell.r0),
            ("R", f"{tag}1", f"{out}a", f"{out}b", scale * cell.r1),
            ("L", f"{tag}1", f"{out}a", f"{out}b", scale * cell.l1),
            ("R", f"{tag}2", f"{out}b", f"{out}c", scale * cell.r2),
            ("L", f"{tag}2", f"{out}b", f"{out}c", scale * cell.l2),
            ("L", f"{tag}", f"{out}c", out, scale * cell.l),
        ]
        if i <= route.sections:
            elements += [
                ("C", f"{tag}", out, "0", cell.c - route.coupling_c),
                ("R", f"{tag}d", out, f"{out}d", cell.rd),
                ("C", f"{tag}d", f"{out}d", "0", cell.cd),
            ]
        node = out
    return elements


def coupling_elements(route, first, second):
    """Capacitance between two lines at every shunt node, mutual inductance on every series L."""
    elements = [("C", f"{first}{second}{i}", series_node(route, first, i), series_node(route, second, i),
                 route.coupling_c) for i in range(1, route.sections + 1)]
    elements += [("K", f"{first}{second}{i}", f"L{first}{i}", f"L{second}{i}", route.coupling_k)
                 for i in range(1, route.series_groups + 1)]
    return elements


def route_groups(route):
    """Titled groups of elements of a whole route, neighbours included when coupled."""
    prefixes = ["a_", "", "b_"] if route.coupled else [""]
    groups = []
    for prefix in prefixes:
        for line, polarity in zip(PAIRS[prefix], "pn"):
            groups.append((TITLES[line], [], line_elements(route, line, f"{prefix}in{polarity}")))
    if route.coupled:
        mutual = coupling_elements(route, "an", "p") + coupling_elements(route, "n", "bp")
        edges = [("C", f"{line}e{i}", series_node(route, line, i), "0", route.coupling_c)
                 for line in ("ap", "bn") for i in range(1, route.sections + 1)]
        groups.append(("coupling between neighbouring lines", [], mutual))
        groups.append(("", EDGE_NOTE, edges))
    return groups


def route_elements(route):
    return [element for _, _, elements in route_groups(route) for element in elements]


# ---------------------------------------------------------------------------
# AC solver
# ---------------------------------------------------------------------------
def solve_ac(elements, frequency, sources, probes):
    """Node voltages at probes for 50 ohm Thevenin sources on named nodes.

    sources maps a node to the open-circuit voltage behind its 50 ohm, and
    every node in probes that is not a source is loaded by 50 ohm to ground.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    nodes = {}
    for kind, _, a, b, _ in elements:
        for node in (a, b) if kind != "K" else ():
            if node != "0" and node not in nodes:
                nodes[node] = len(nodes)
    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), dtype=complex)

    def stamp(first, second, admittance):
        for p, q, sign in ((first[0], second[0], 1), (first[1], second[1], 1),
                           (first[0], second[1], -1), (first[1], second[0], -1)):
            if p != "0" and q != "0":
                matrix[:, nodes[p], nodes[q]] += sign * admittance

    inductors = {"L" + name: ((a, b), value) for kind, name, a, b, value in elements if kind == "L"}
    couplings = [(a, b, value) for kind, _, a, b, value in elements if kind == "K"]
    paired = [name for a, b, _ in couplings for name in (a, b)]
    if len(paired) != len(set(paired)):
        raise ValueError("an inductor is in more than one coupling")
    for a, b, value in couplings:
        (branch_a, la), (branch_b, lb) = inductors.pop(a), inductors.pop(b)
        mutual = value * np.sqrt(la * lb)
        inverse = np.linalg.inv([[la, mutual], [mutual, lb]])
        for i, first in enumerate((branch_a, branch_b)):
            for j, second in enumerate((branch_a, branch_b)):
                stamp(first, second, inverse[i, j] / (1j * omega))
    for branch, value in inductors.values():
        stamp(branch, branch, 1 / (1j * omega * value))

    for kind, _, a, b, value in elements:
        if kind == "R":
            stamp((a, b), (a, b), 1 / value)
        elif kind == "C":
            stamp((a, b), (a, b), 1j * omega * value)
        elif kind not in ("L", "K"):
            raise ValueError(f"no AC stamp for an element of kind {kind}")

    rhs = np.zeros((len(frequency), len(nodes)), dtype=complex)
    for node in set(sources) | set(probes):
        matrix[:, nodes[node], nodes[node]] += 1 / Z0
    for node, voltage in sources.items():
        rhs[:, nodes[node]] += voltage / Z0
    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return {node: solution[:, nodes[node]] for node in probes}


def differential_s21(route, frequency, drive="", sense=""):
    """SDD21 from pair drive (inputs) to pair sense (outputs), all ports 50 ohm."""
    elements = route_elements(route)
    prefixes = ["a_", "", "b_"] if route.coupled else [""]
    ports = [f"{p}{side}{pol}" for p in prefixes for side in ("in", "out") for pol in "pn"]
    sources = {f"{drive}inp": 0.5, f"{drive}inn": -0.5}
    for port in ports:
        if port not in sources:
            sources[port] = 0.0
    voltages = solve_ac(elements, frequency, sources, ports)
    return 2 * (voltages[f"{sense}outp"] - voltages[f"{sense}outn"])
