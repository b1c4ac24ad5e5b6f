#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay.py    inverter and CML stage delay tables
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

import gmid
from gmid import PREFIX, ROOT, TableError

CORNERS = gmid.CORNERS

# ---------------------------------------------------------------------------
# Inverter chains
# ---------------------------------------------------------------------------
# Each chain grows by 4 per stage. The third stage is measured, so its input
# edge comes from a loaded stage and its load still drives a further one.
INVERTER_NFETS  = ("nfet_01v8", "nfet_01v8_lvt")
INVERTER_WIDTHS = (0.42, 1.0, 2.0)          # um, nfet; pfet twice
INVERTER_L      = 0.15
STAGE_MULTS     = (1, 4, 16, 64, 256)
MEASURED_STAGE  = 3

# ---------------------------------------------------------------------------
# CML stages
# ---------------------------------------------------------------------------
TAILS      = (0.25, 0.5, 1.0, 2.0, 4.0)     # mA
SWINGS     = (300, 400, 500)                # mV per side, tail times load
PAIR       = "nfet_01v8_lvt"
PAIR_L     = 0.15
PAIR_GMID  = 12.0                           # at balance, tt, Vds 0.6 V
PAIR_VDS   = 0.6
FINGER_MAX = 5.0                            # um, the table's reference width
TAIL       = "nfet_01v8"
TAIL_L     = 0.5
TAIL_GMID  = 8.0                            # tt, Vds 0.9 V
TAIL_VDS   = 0.9
TAIL_UNIT  = 25.0                           # uA per mirror unit
REFERENCE  = 100.0                          # uA, bench reference
DIODE_MULT = 4

# The kit's res_generic_po body is 48.2 ohm/sq over an electrical width
# 0.056 um below the drawn one. Each head adds 161 ohm, shared by one poly
# licon per 0.34 um of width, through the r parameter.
SHEET         = 48.2
WIDTH_LOSS    = 0.056                       # um
LICON         = 161.0
LICON_PITCH   = 0.34
LOAD_MIN_W    = 1.0                         # um
LOAD_CURRENT  = 1.0                         # mA per um of width

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
SOURCE_R  = 50.0        # ohm
EDGE      = 30e-12
PERIOD    = 2e-9
START     = 0.2e-9
STOP      = 4.2e-9
MAX_STEP  = 1e-12
SETTLE    = 2.0e-9      # measure after this
MARGIN    = 50e-12      # settled level taken this long before an input edge

# ---------------------------------------------------------------------------
# Table columns
# ---------------------------------------------------------------------------
# Inverter delays are taken at half the corner's vdd, CML delays at the
# differential zero crossings. A CML row gives the pair's total width per
# side in wn, the load's tt value in load and the measured swing per side.
# Inverter rows leave the CML columns empty.
COLUMNS = (
    ("stage",     ""),
    ("nfet",      ""),
    ("wn",        "um"),
    ("wp",        "um"),
    ("tail",      "mA"),
    ("swing_set", "mV"),
    ("pair_gmid", "1/V"),
    ("load",      "ohm"),
    ("rise",      "ps"),
    ("fall",      "ps"),
    ("delay",     "ps"),
    ("swing",     "mV"),
)
HEADER = [f"{name}[{unit}]" if unit else name for name, unit in COLUMNS]


# ---------------------------------------------------------------------------
# Waveform measurement
# ---------------------------------------------------------------------------
def crossings(time, signal, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise TableError("waveform needs matching time and signal vectors of two or more points")
    if np.any(np.diff(time) <= 0):
        raise TableError("time does not increase")
    above = signal >= level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(moment)
    return np.array(rising), np.array(falling)


def input_edges(time, stimulus, level, start):
    rising, falling = crossings(time, stimulus, level)
    edges = sorted([(moment, True) for moment in rising if moment >= start]
                   + [(moment, False) for moment in falling if moment >= start])
    if not edges:
        raise TableError("no input edge after the settling time")
    return edges


def edge_delays(time, stimulus, response, level_in, level_out, start, inverting):
    """Mean delays to the output's rising and falling edges."""
    edges = input_edges(time, stimulus, level_in, start)
    out_rising, out_falling = crossings(time, response, level_out)
    rise, fall = [], []
    for number, (moment, input_rising) in enumerate(edges):
        output_rising = input_rising != inverting
        candidates = out_rising if output_rising else out_falling
        later = candidates[candidates > moment]
        limit = edges[number + 1][0] if number + 1 < len(edges) else math.inf
        if not len(later) or later[0] >= limit:
            raise TableError(f"no output edge follows the input edge at {moment * 1e12:.1f} ps")
        (rise if output_rising else fall).append(later[0] - moment)
    if not rise or not fall:
        raise TableError("window holds no output rise or no output fall")
    return float(np.mean(rise)), float(np.mean(fall))


def settled_levels(time, stimulus, response, level_in, start, inverting, margin=MARGIN):
    """Mean output high and low, sampled just before each input edge."""
    high, low = [], []
    for moment, input_rising in input_edges(time, stimulus, level_in, start):
        if moment - margin < time[0]:
            continue
        value = float(np.interp(moment - margin, time, response))
        output_was_high = input_rising == inverting
        (high if output_was_high else low).append(value)
    if not high or not low:
        raise TableError("window holds no settled high or no settled low")
    return float(np.mean(high)), float(np.mean(low))


def differential_swing(time, stimulus, response, start, margin=MARGIN):
    """Swing per side of a differential output, half its settled range."""
    high, low = settled_levels(time, stimulus, response, 0.0, start, False, margin)
    if high <= low:
        raise TableError("differential output does not follow its input")
    return (high - low) / 2


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
def junctions(width):
    area = width * gmid.END_STRIP
    perimeter = 2 * (width + gmid.END_STRIP)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    return count, round(width / count, 2)


def load_resistor(resistance, tail):
    """Width, length and head resistance of a res_generic_po of this value."""
    width = max(LOAD_MIN_W, round(tail / LOAD_CURRENT, 2))
    heads = 2 * LICON / max(1, round(width / LICON_PITCH))
    body = resistance - heads
    if body <= 0:
        raise TableError(f"{resistance:.1f} ohm is below the heads of a {width} um resistor")
    return width, round(body * (width - WIDTH_LOSS) / SHEET, 2), round(heads, 1)


def cml_sizes(table):
    pair_density = gmid.lookup(table, PAIR, PAIR_L, PAIR_GMID, PAIR_VDS)[0][1]["id_w"]
    tail_density = gmid.lookup(table, TAIL, TAIL_L, TAIL_GMID, TAIL_VDS)[0][1]["id_w"]
    unit = round(TAIL_UNIT / tail_density, 2)
    designs = []
    for tail in TAILS:
        for swing in SWINGS:
            pair_width = tail * 1e3 / 2 / pair_density
            count, finger = fingers(pair_width)
            resistance = swing / tail
            designs.append({
                "name":       f"cml_t{round(tail * 1000)}_s{swing}",
                "tail":       tail,
                "swing":      swing,
                "pair_width": count * finger,
                "fingers":    count,
                "finger":     finger,
                "resistance": resistance,
                "resistor":   load_resistor(resistance, tail),
                "unit":       unit,
                "tail_mult":  round(DIODE_MULT * tail * 1e3 / REFERENCE),
            })
    return designs


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def inverter_name(nfet, width):
    return f"inv_{nfet}_w{round(width * 100)}"


def inverter_chain(nfet, width):
    name = inverter_name(nfet, width)
    high = PERIOD / 2 - EDGE
    lines = [
        f"v{name} {name}_source 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {high} {PERIOD})",
        f"r{name} {name}_source {name}_0 {SOURCE_R}",
    ]

    # The stages stay flat with a literal m on every kit device. An m on the
    # line of an own subcircuit did not reliably reach the kit devices inside
    # it, and m={param} on a kit line inside a subcircuit was ignored.
    for stage, mult in enumerate(STAGE_MULTS, start=1):
        node_in, node_out = f"{name}_{stage - 1}", f"{name}_{stage}"
        lines.append(f"x{name}_{stage}n {node_out} {node_in} 0 0 {PREFIX}{nfet} "
                     f"w={width} l={INVERTER_L} nf=1 {junctions(width)} m={mult}")
        lines.append(f"x{name}_{stage}p {node_out} {node_in} vdd vdd {PREFIX}pfet_01v8 "
                     f"w={2 * width} l={INVERTER_L} nf=1 {junctions(2 * width)} m={mult}")
    return "\n".join(lines)


def cml_subckt(design):
    resistor_w, resistor_l, heads = design["resistor"]
    finger, count = design["finger"], design["fingers"]
    return "\n".join([
        f".subckt {design['name']} inp inn outp outn bias vdd vss",
        f"xloadp vdd outp {PREFIX}res_generic_po w={resistor_w} l={resistor_l} r={heads}",
        f"xloadn vdd outn {PREFIX}res_generic_po w={resistor_w} l={resistor_l} r={heads}",
        f"xpairp outn inp tail vss {PREFIX}{PAIR} w={finger} l={PAIR_L} nf=1 {junctions(finger)} m={count}",
        f"xpairn outp inn tail vss {PREFIX}{PAIR} w={finger} l={PAIR_L} nf=1 {junctions(finger)} m={count}",
        f"xtail tail bias vss vss {PREFIX}{TAIL} w={design['unit']} l={TAIL_L} nf=1 "
        f"{junctions(design['unit'])} m={design['tail_mult']}",
        ".ends",
    ])


def cml_chain(design):
    name = design["name"]
    high = PERIOD / 2 - EDGE
    low = f"{{vdd - {design['swing'] / 1000}}}"
    lines = [
        f"i{name} vdd {name}_bias {REFERENCE}u",
        f"x{name}_diode {name}_bias {name}_bias 0 0 {PREFIX}{TAIL} w={design['unit']} l={TAIL_L} nf=1 "
        f"{junctions(design['unit'])} m={DIODE_MULT}",
        f"v{name}_p {name}_sp 0 pulse({low} {{vdd}} {START} {EDGE} {EDGE} {high} {PERIOD})",
        f"v{name}_n {name}_sn 0 pulse({{vdd}} {low} {START} {EDGE} {EDGE} {high} {PERIOD})",
        f"r{name}_p {name}_sp {name}_0p {SOURCE_R}",
        f"r{name}_n {name}_sn {name}_0n {SOURCE_R}",
    ]
    for stage in range(1, 5):
        lines.append(f"x{name}_{stage} {name}_{stage - 1}p {name}_{stage - 1}n {name}_{stage}p {name}_{stage}n "
                     f"{name}_bias vdd 0 {name}")
    return "\n".join(lines)


def inverter_probes(nfet, width):
    name = inverter_name(nfet, width)
    return f"v({name}_{MEASURED_STAGE - 1})", f"v({name}_{MEASURED_STAGE})"


def cml_probes(design):
    name = design["name"]
    return [f"v({name}_1p)", f"v({name}_1n)", f"v({name}_2p)", f"v({name}_2n)"]


def deck(corner, designs, run):
    parts = [f"* delay tables at {corner}", f".include {ROOT / 'build/corners' / f'{corner}.spice'}", "",
             "vsupply vdd 0 {vdd}", ""]
    for nfet in INVERTER_NFETS:
        for width in INVERTER_WIDTHS:
            parts += [inverter_chain(nfet, width), ""]
    for design in designs:
        parts += [cml_subckt(design), cml_chain(design), ""]

    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    probes = [probe for nfet in INVERTER_NFETS for width in INVERTER_WIDTHS for probe in inverter_probes(nfet, width)]
    probes += [probe for design in designs for probe in cml_probes(design)]
    parts.append("save " + " ".join(probes))
    parts.append(f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}")
    for nfet in INVERTER_NFETS:
        for width in INVERTER_WIDTHS:
            name = inverter_name(nfet, width)
            parts.append(f"wrdata {run / (name + '.txt')} " + " ".join(inverter_probes(nfet, width)))
    for design in designs:
        parts.append(f"wrdata {run / (design['name'] + '.txt')} " + " ".join(cml_probes(design)))
    parts += [".endc", ".end", ""]
    return "\n".join(parts)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def supply(corner):
    text = (ROOT / "build/corners" / f"{corner}.spice").read_text()
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise TableError(f"no vdd in the {corner} model header")
    return float(match[1])


def transient(path):
    vectors = gmid.read_vectors(path)
    end = gmid.vector(vectors, "time")[-1]
    if end < STOP - MAX_STEP:
        raise TableError(f"{path}: transient stops at {end * 1e9:.3f} ns")
    return vectors


def measure_inverter(vectors, nfet, width, vdd):
    probe_in, probe_out = inverter_probes(nfet, width)
    time = gmid.vector(vectors, "time")
    rise, fall = edge_delays(time, gmid.vector(vectors, probe_in), gmid.vector(vectors, probe_out),
                             vdd / 2, vdd / 2, SETTLE, inverting=True)
    return ["inverter_fo4", nfet, width, 2 * width, "", "", "", "",
            f"{rise * 1e12:.2f}", f"{fall * 1e12:.2f}", f"{(rise + fall) / 2 * 1e12:.2f}", ""]


def measure_cml(vectors, design):
    time = gmid.vector(vectors, "time")
    inp, inn, outp, outn = (gmid.vector(vectors, probe) for probe in cml_probes(design))
    rise, fall = edge_delays(time, inp - inn, outp - outn, 0.0, 0.0, SETTLE, inverting=False)
    swing = differential_swing(time, inp - inn, outp - outn, SETTLE)
    return ["cml_fo1", PAIR, f"{design['pair_width']:.2f}", "", design["tail"], design["swing"], PAIR_GMID,
            f"{design['resistance']:.1f}", f"{rise * 1e12:.2f}", f"{fall * 1e12:.2f}",
            f"{(rise + fall) / 2 * 1e12:.2f}", f"{swing * 1e3:.1f}"]


def delay_corner(corner, designs, out, run):
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("*.txt"):
        stale.unlink()
    deck_path = run / f"delay_{corner}.sp"
    deck_path.write_text(deck(corner, designs, run))
    gmid.run_ngspice(deck_path)

    vdd = supply(corner)
    rows = []
    for nfet in INVERTER_NFETS:
        for width in INVERTER_WIDTHS:
            vectors = transient(run / f"{inverter_name(nfet, width)}.txt")
            rows.append(measure_inverter(vectors, nfet, width, vdd))
    for design in designs:
        rows.append(measure_cml(transient(run / f"{design['name']}.txt"), design))
    path = out / f"delay_{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)
    return rows


def show(corner, rows):
    print(f"{corner}")
    widths = [max(len(name), *(len(str(row[index])) for row in rows)) for index, name in enumerate(HEADER)]
    print("  ".join(name.rjust(width) for name, width in zip(HEADER, widths)))
    for row in rows:
        print("  ".join(str(value).rjust(width) for value, width in zip(row, widths)))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="delay.py")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/tables")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/run/delay")
    args = parser.parse_args(argv)

    # Every corner uses the sizes taken from the tt table.
    designs = cml_sizes(gmid.read_table(args.out / "gmid_tt.csv"))
    for corner in args.corner:
        show(corner, delay_corner(corner, designs, args.out, args.run / corner))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"delay.py: {error}")
