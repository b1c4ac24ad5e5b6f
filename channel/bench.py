# ---------------------------------------------------------------------------
# bench.py    ngspice decks around a route, 50 ohm per side
# ---------------------------------------------------------------------------
import collections
import pathlib
import re
import subprocess

import numpy as np

from channel import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
Part = collections.namedtuple("Part", "path name prefixes")
ROUTES = {
    "short": Part(ROOT / "channel/short.spice", "chan_short", [""]),
    "long":  Part(ROOT / "channel/long.spice", "chan_long", ["", "a_", "b_"]),
}
PADS = ROOT / "channel/pads.spice"
SOURCE_OHMS = 50
STEP = 50e6
POINTS = 2000


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------
def ports(prefixes, sides=("in", "out")):
    return [f"{prefix}{side}{polarity}" for prefix in prefixes for side in sides for polarity in "pn"]


def circuit(route, sources, pads=False):
    """Route (a name or a Part) between 50 ohm ports, sources keyed by input port.

    A source given as a B-source expression (v=...) is written as one.
    """
    path, name, prefixes = ROUTES[route] if isinstance(route, str) else route
    sources = dict(sources)
    lines = [f"* {name} between 50 ohm ports", f".include {path}"]
    if pads:
        lines.append(f".include {PADS}")
    lines.append("xroute " + " ".join(ports(prefixes)) + f" {name}")
    for port in ports(prefixes, ["in"]):
        source = sources.pop(port, "dc 0")
        lines.append(f"{'b' if source.startswith('v=') else 'v'}{port} s_{port} 0 {source}")
        lines.append(f"r{port} s_{port} {port} {SOURCE_OHMS}")
    for port in ports(prefixes, ["out"]):
        lines.append(f"r{port} {port} 0 {SOURCE_OHMS}")
    if sources:
        raise ValueError(f"no input port named {', '.join(sources)}")
    if pads:
        for prefix in prefixes:
            for side in ("in", "out"):
                lines.append(f"xpad_{prefix}{side} {prefix}{side}p {prefix}{side}n pad_cap")
    return lines


def run(deck, folder, table):
    """Run ngspice on a deck in folder and read the table it writes."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return measure.read_table(folder / table), log


def control(commands):
    return [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
            "option numdgt=12", *commands, ".endc", ".end"]


# ---------------------------------------------------------------------------
# AC and transient runs
# ---------------------------------------------------------------------------
def sdd21(route, folder, drive="", sense="", pads=False, step=STEP, points=POINTS):
    """SDD21 from pair drive to pair sense on the grid k * step, k = 1 ... points."""
    sources = {f"{drive}inp": "dc 0 ac 0.5", f"{drive}inn": "dc 0 ac 0.5 180"}
    probes = f"v({sense}outp) v({sense}outn)"
    deck = circuit(route, sources, pads)
    deck += control([f"ac lin {points} {step:g} {step * points:g}", f"wrdata ac.txt {probes}"])
    (frequency, vectors), _ = run(deck, folder, "ac.txt")
    return frequency, measure.transmission(vectors[f"v({sense}outp)"], vectors[f"v({sense}outn)"], 0.5, -0.5)


def pulse(route, folder, bit, edge, start, stop, pads=False, step_ceiling=0.5e-12):
    """Far-end differential voltage for a bit of 2 V open-circuit, differential.

    Into matched ports the launched bit is 1 V, so the result is directly the
    unit pulse response that the inverse FFT of SDD21 gives.
    """
    high = bit - edge
    sources = {"inp": f"pulse(0 1 {start:g} {edge:g} {edge:g} {high:g} 1)",
               "inn": f"pulse(0 -1 {start:g} {edge:g} {edge:g} {high:g} 1)"}
    deck = circuit(route, sources, pads)
    deck += control([f"tran {step_ceiling:g} {stop:g} 0 {step_ceiling:g}", "wrdata tran.txt v(outp) v(outn)"])
    (time, vectors), log = run(deck, folder, "tran.txt")
    return time, vectors["v(outp)"] - vectors["v(outn)"], log


def cost(folder, stop, bit, edge, seeds, step_ceiling=None):
    """Long route with every pair driven by its own PRBS7, ngspice rusage log.

    edge is the 20-80 % time of the raised-cosine edges, as the lane bench
    drives the neighbour pairs.
    """
    sources = {}
    for prefix, seed in zip(ROUTES["long"][2], seeds):
        bits = prbs7(seed, int(np.ceil(stop / bit)) + 1)
        sources[f"{prefix}inp"] = raised_cosine(bits, bit, edge, 0.2)
        sources[f"{prefix}inn"] = raised_cosine(bits, bit, edge, -0.2)
    deck = circuit("long", sources, pads=True)
    limit = f" 0 {step_ceiling:g}" if step_ceiling else ""
    deck += control([f"tran 1p {stop:g}{limit}", "rusage all", "wrdata tran.txt v(outp) v(outn)"])
    _, log = run(deck, folder, "tran.txt")
    return log


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------
def prbs7(seed, count):
    """PRBS7 bits of x^7 + x + 1 from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("seed must be a nonzero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def raised_cosine(bits, bit, edge, amplitude):
    """B-source expression of an NRZ waveform, +-amplitude, with raised-cosine edges.

    edge is the 20-80 % time. The cosine is taken of a ramp from a pwl()
    table, which ngspice evaluates without breakpoints.
    """
    length = edge * np.pi / (np.pi - 2 * np.arccos(0.6))
    if not 0 < length < bit:
        raise ValueError(f"a {edge * 1e12:g} ps edge does not fit in a bit")
    ramp = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            ramp += [(k * bit, bits[k - 1]), (k * bit + length, bits[k])]
    ramp.append((max(ramp[-1][0], len(bits) * bit) + bit, bits[-1]))
    table = ", ".join(f"{moment:.7e}, {value}" for moment, value in ramp)
    return f"v={-amplitude:g} + {amplitude:g} * (1 - cos({np.pi:.9f} * pwl(time, {table})))"
