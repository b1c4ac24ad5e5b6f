# ---------------------------------------------------------------------------
# lane_decks.py    decks, runs and launch timing of the lane benches
# ---------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loads  # noqa: E402
import measure  # noqa: E402

ROOT       = pathlib.Path(__file__).resolve().parent.parent
CONFIG     = ROOT / "signoff" / "lane.toml"
CORNERS    = ROOT / "build" / "corners"
UI         = 250e-12
WORD_CLOCK = 16 * UI       # period of ck250, one 16-bit half
ROUTES     = ("short", "long")
LEVELS     = ["tx_tree16", "rx_tree16", "tx_clock", "tx_wire", "tx_fwdclk", "rx_clock", "rx_wire"]


class LaneError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Starts
# ---------------------------------------------------------------------------
# The transient operating point holds the sources at their values at time
# zero. With the bias block's start-up path, 30 ns of it leave the phase
# run's figures within 0.4 ps of a 100 ns one at tt, ss and ff, in a third of
# the iterations. Steps larger than 50 ps took more iterations, not fewer.
OPTRAN   = "optran 0 0 0 50p 30n 0"
MAX_STEP = "10p"           # larger steps gained nothing in the lane, the error control binds

# A supply ramp with uic is the fallback start where the transient operating
# point is not found. The converters' AC coupling then needs about 25 ns and
# the bias block under 10 ns (start-up bench), well before the 68 ns at which
# the receive logic leaves reset, and the settling check stops the run where
# it is not met. This path has not been run on the whole lane.
RAMP           = 1e-9
RAMP_SETTLE_UI = 240

# Phase run: a clock-like pattern, sampled at code 0
SKEW_RUN_UI  = 48
SKEW_SKIP_UI = 16

# The kit bins a device of nf fingers by its finger width only in this mode.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# ---------------------------------------------------------------------------
# Bench drivers
# ---------------------------------------------------------------------------
SOURCE_OHMS  = 50
CLOCK_SWING  = 0.4         # bench clock, per side, below vdd
CLOCK_EDGE   = 30e-12
DRIVER_SWING = 0.4         # open-circuit drop of a select side at tt: 8 mA into its 50 ohm back-termination
DRIVER_EDGE  = 40e-12      # 20-80 % of the neighbours' raised cosine at tt, 47 ps at the pad

# Other wires of the slice, as gate loads on the shared clock nets
OTHER_WIRES = 7
WIRE_OHMS   = 75           # about 300 um of 0.5 um met2 across the slice
WIRE_FARADS = 60e-15
SHARED_TX   = ["ck2g", "ck2gb", "ck1g", "ck1gb", "ck500", "ck500b", "ck250", "ck250b"]

# ---------------------------------------------------------------------------
# Halves into the 16:2 tree
# ---------------------------------------------------------------------------
# The tree's first level captures its inputs at the ck250 fall, and its d0
# latches are open while ck250 is high, so a half must change in the low phase.
# The dividers can start in any state, which each deck's own operating point
# decides, so a probe of the same deck with the halves held low runs first and
# its ck250 falls time the halves of the whole run. The probe runs a word clock
# and a UI past LAUNCH_FROM, which holds one whole fall.
LAUNCH_DELAY = 150e-12     # PWL start after a ck250 fall; the kit's buffer adds its own delay
HALF_EDGE    = 100e-12
LAUNCH_FROM  = 2e-9        # earliest half change
PROBE_STOP   = LAUNCH_FROM + WORD_CLOCK + UI
CAPTURE_MIN  = 100e-12     # half change at the tree input inside the low phase of ck250
STDCELLS     = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
                / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# ---------------------------------------------------------------------------
# Select modes
# ---------------------------------------------------------------------------
# The mode pin selects the select's tail: high for 8 mA, low for 4 mA. Each
# route runs in its own mode. The pin and any register bit that a run moves
# come from the logic, so they are driven through one of the kit's buffers
# on the logic supply, as the halves are.
MODE_LEVELS = {8: 1, 4: 0}
ROUTE_MA    = {"short": 4, "long": 8}
REGISTER    = "sky130_fd_sc_hd__buf_2"

# Deskew line delays from a bench edge, for the code choice. The line's code
# 63 delay is about 2.2 ns at tt and twice that at ss. The run stops once
# every output has passed LINE_DONE of its swing, since the error control
# does not bind at its 4 ps steps and the rest would be spent on settled lines.
LINE_EDGE  = 0.2e-9
LINE_STOP  = 6e-9
LINE_DONE  = 0.9
LINE_GROUP = 3


# ---------------------------------------------------------------------------
# Corner and blocks
# ---------------------------------------------------------------------------
def bench_args(default_folder, arguments=None):
    """Corner, routes, process count and output folder of a bench run, the folder under default_folder unless given.

    Under signoff $SIGNOFF_DIR is the output folder. The folder is made
    absolute, since every deck runs in a folder of its own.
    """
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=None)
    parser.add_argument("--route", choices=ROUTES, action="append")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once in the block runs")
    parser.add_argument("--schematic", action="store_true", help="every cell as its schematic, standalone only")
    args = parser.parse_args(arguments)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    args.out = args.out or ROOT / default_folder / args.corner
    if os.environ.get("SIGNOFF_DIR"):
        args.out = pathlib.Path(os.environ["SIGNOFF_DIR"])
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    args.route = args.route or ROUTES
    return args


def cells_text(config_path=None, schematic=False):
    """The leaf blocks of the configuration, each as its extracted netlist where it has one unless schematic."""
    config = tomllib.loads((config_path or CONFIG).read_text())
    texts = []
    for cell in config["cell"]:
        if "extracted" in cell and not schematic:
            path = ROOT / cell["extracted"]
            if not path.is_file():
                raise LaneError(f"{cell['extracted']} of cell {cell['name']} is missing: run make layout")
        else:
            path = ROOT / cell["schematic"]
        texts.append(path.read_text())
    return "".join(texts)


def corner_files(args):
    """Model header, block netlist, supply voltage and corner name of this run, as absolute paths."""
    if os.environ.get("SIGNOFF_HEADER"):
        if args.schematic:
            raise LaneError("under signoff the configuration names the netlists, so --schematic does not apply")
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    header = CORNERS / f"{args.corner}.spice"
    if not header.exists():
        raise LaneError(f"{header} is missing: run make corners")
    netlist = pathlib.Path(args.out).resolve() / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cells_text(schematic=args.schematic))
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
    return header.resolve(), netlist, vdd, args.corner


# ---------------------------------------------------------------------------
# Control block and runs
# ---------------------------------------------------------------------------
VECTOR = re.compile(r"[vi]\([\w.#]+\)")


def control(vectors, folder, commands):
    """Control lines of a deck: one thread, the saves, the commands, then the vectors written to wave.txt.

    Only the nodes and currents that the vectors and the commands' print and
    stop lines read are saved.
    """
    read = [*vectors, *[command for command in commands if command.split()[:1] in (["print"], ["stop"])]]
    saved = sorted({part for text in read for part in VECTOR.findall(text)})
    return ["", ".control", "set num_threads=1", "save " + " ".join(saved), *commands,
            f"wrdata {pathlib.Path(folder).resolve()}/wave.txt " + " ".join(vectors), ".endc", ".end"]


def transient(stop, start, max_step=MAX_STEP, step="2p"):
    """Control lines that start a transient from the operating point given by start.

    start is 'op' (ngspice's own DC operating point), 'optran' (the transient
    operating point) or 'ramp' (supply ramp with uic).
    """
    lines = ["option klu"]
    if start == "optran":
        lines.append(OPTRAN)
    return lines + [f"tran {step} {stop:.4e} 0 {max_step}" + (" uic" if start == "ramp" else "")]


def start_shift(start):
    """Time (s) by which a deck's events move for its start: the settling of a supply ramp."""
    return RAMP_SETTLE_UI * UI if start == "ramp" else 0.0


def write_deck(lines, folder, name):
    """Write a deck and its .spiceinit into folder; return the deck's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return path


def run(path):
    """Run one deck in its folder; return its log and CPU seconds, failing on any ngspice error.

    The CPU seconds and peak memory of the run are kept beside the log.
    """
    log_path = path.parent / (path.stem + ".log")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (path.parent / (path.stem + ".usage")).write_text(
        f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}\npeak_memory_mb = {usage.ru_maxrss / 1024:.0f}\n")
    log = log_path.read_text()
    if process.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small"
                                            r"|transient op failed", log):
        raise LaneError(f"ngspice failed on {path}; see {log_path}")
    return log, usage.ru_utime + usage.ru_stime


def waveform(folder, vectors):
    """Time axis and the named vectors written by wrdata, each as its own column pair."""
    try:
        data = numpy.loadtxt(pathlib.Path(folder) / "wave.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise LaneError(f"{folder}/wave.txt cannot be read: {error}") from None
    if data.shape[1] != 2 * len(vectors) or data.shape[0] < 100:
        raise LaneError(f"{folder}/wave.txt has shape {data.shape}, not {len(vectors)} vectors")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(vectors)}


def named_vectors(waves, names):
    """Waveforms of the named vectors in the order of names, failing on any that the deck did not write."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise LaneError(f"the deck wrote no {' '.join(missing)}")
    return [waves[name] for name in names]


def printed(log, names):
    """Values that ngspice's print wrote as `name = value`, failing on any that is missing."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise LaneError(f"ngspice printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise LaneError(f"ngspice printed {name} as {found[0]!r}") from None
        if not numpy.isfinite(values[name]):
            raise LaneError(f"ngspice printed {name} as {found[0]!r}")
    return values


def phase(moments, period):
    """Circular mean of moments modulo period, in seconds."""
    if len(moments) == 0:
        raise LaneError("no crossings to take a phase from")
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(moments) / period)))
    return (angle / (2 * numpy.pi) * period) % period


def wrap(value, period=UI):
    return (value + period / 2) % period - period / 2


def edge_time(time, voltage, start, stop):
    """Mean 20-80 % time of the rising and falling edges of a waveform that alternates every UI.

    The high and low levels are the 90th and 10th percentiles of the waveform,
    resampled at 1 ps, and each edge runs from its 20 % to its 80 % crossing
    around one crossing of the middle.
    """
    time, voltage = measure.signal(time, voltage, start, stop)
    grid = numpy.arange(start, stop, 1e-12)
    uniform = numpy.interp(grid, time, voltage)
    low, high = numpy.percentile(uniform, [10, 90])
    if not high - low > 0:
        raise LaneError("the waveform has no swing to take an edge from")
    edges = []
    for rising in (True, False):
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        middles = measure.crossings(grid, uniform, (low + high) / 2, rising)
        begins = measure.crossings(grid, uniform, low + first * (high - low), rising)
        ends = measure.crossings(grid, uniform, low + last * (high - low), rising)
        found = []
        for middle in middles:
            before, after = begins[begins <= middle], ends[ends >= middle]
            if len(before) and len(after) and after[0] - before[-1] < UI:
                found.append(after[0] - before[-1])
        if not found:
            raise LaneError(f"no {'rising' if rising else 'falling'} edge between 20 and 80 %")
        edges += found
    return float(numpy.mean(edges))


# ---------------------------------------------------------------------------
# Bench sources
# ---------------------------------------------------------------------------
def points_text(points):
    return " ".join(f"{moment:.7e} {volts:.4f}" for moment, volts in points)


def supply_lines(names, vdd, start="optran"):
    if start == "ramp":
        return [f"v{name} v{name} 0 pwl(0 0 {RAMP:.3e} {vdd})" for name in names]
    return [f"v{name} v{name} 0 {vdd}" for name in names]


BIAS = "xbias iref " + " ".join(f"ib{i}" for i in range(16)) + " {supply} 0 bias"


def mode_level(tail_ma):
    """Level (0 or 1) of the select's mode pin for a tail of tail_ma."""
    if tail_ma not in MODE_LEVELS:
        raise LaneError(f"the select has no {tail_ma!r} mA mode, only {sorted(MODE_LEVELS)} mA")
    return MODE_LEVELS[tail_ma]


def register_lines(node, schedule, vdd):
    """A register bit of the logic at node: a PWL into the kit's buffer, one level per (time, bit) of schedule.

    The first entry holds from time zero, and each later one takes over at
    its time with a HALF_EDGE ramp at the buffer's input.
    """
    if not schedule or schedule[0][0] != 0.0:
        raise LaneError(f"register {node} has no level at time zero")
    if any(bit not in (0, 1) for _, bit in schedule):
        raise LaneError(f"register {node} takes levels 0 and 1, not {[bit for _, bit in schedule]}")
    if any(later <= earlier for (earlier, _), (later, _) in zip(schedule, schedule[1:])):
        raise LaneError(f"register {node} changes out of time order")
    level = schedule[0][1]
    points = [(0.0, level * vdd)]
    for moment, bit in schedule[1:]:
        if bit != level:
            points += [(moment, level * vdd), (moment + HALF_EDGE, bit * vdd)]
            level = bit
    return [f"v{node} {node}_a 0 pwl({points_text(points)})",
            f"x{node} {node}_a vss_logic vss_logic vlogic vlogic {node} {REGISTER}"]


def mode_lines(tail_ma, vdd, switch=None):
    """The mode pin at node mode for tail_ma, moving to switch['tail_ma'] at switch['time'] where given."""
    schedule = [(0.0, mode_level(tail_ma))]
    if switch:
        schedule.append((switch["time"], mode_level(switch["tail_ma"])))
    return register_lines("mode", schedule, vdd)


def register_bits(name, before, after, moment, high, vdd):
    """Nodes of a register's bits, tied to high or ground where they hold and driven where they move at moment."""
    if len(before) != len(after):
        raise LaneError(f"register {name} has {len(before)} bits before and {len(after)} after")
    nodes, lines = [], []
    for bit, (old, new) in enumerate(zip(before, after)):
        if old == new:
            nodes.append(high if old else "0")
            continue
        node = f"{name}{bit}"
        nodes.append(node)
        lines += register_lines(node, [(0.0, old), (moment, new)], vdd)
    return nodes, lines


def bench_clock(vdd):
    """The bench's 2 GHz clock into the transmit clock path through 50 ohm, and the divider's start."""
    half = UI - CLOCK_EDGE
    return [
        "* two half-wave sources in series, so the operating point sits at the common mode",
        f"vckcm ckcm 0 {vdd - CLOCK_SWING / 2}",
        f"vckhi ckhi ckcm pulse(0 {CLOCK_SWING / 2} 0 {CLOCK_EDGE} {CLOCK_EDGE} {half} 500p)",
        f"vcklo cksp ckhi pulse(0 {-CLOCK_SWING / 2} 250p {CLOCK_EDGE} {CLOCK_EDGE} {half} 500p)",
        "ecken cksn ckcm ckcm cksp 1",
        f"rckp cksp ckinp {SOURCE_OHMS}",
        f"rckn cksn ckinn {SOURCE_OHMS}",
        "* the divider starts from an imbalance, as from noise at power-up",
        ".ic " + " ".join(f"v(xtxc.xdiv.{node})={vdd - 0.25 + (0.01 if node[-1] == 'p' else -0.01):.3f}"
                          for node in ("q1p", "q1n", "q2p", "q2n")),
    ]


def pwl_pair(bits, vdd, swing, edge, start):
    """Open-circuit side voltages of a select sending bits from start, as B-source expressions.

    Each edge is a raised cosine whose 20-80 % time is edge, starting at
    start + k UI. The cosine is taken of a ramp from a pwl() table, which
    ngspice evaluates without breakpoints. A PWL voltage source sets one at
    every corner, and on the long route those cut the lane's time step at
    every neighbour edge.
    """
    length = edge * numpy.pi / (numpy.pi - 2 * numpy.arccos(0.6))
    if not 0 < length < UI:
        raise ValueError(f"a {edge * 1e12:g} ps edge does not fit in a bit")
    level = bits[0]
    ramp = [(0.0, level)]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        moment = start + index * UI
        ramp += [(moment, level), (moment + length, bit)]
        level = bit

    # pwl() extrapolates its last segment, so the table ends on a hold
    ramp.append((max(ramp[-1][0], start + len(bits) * UI) + UI, level))
    table = ", ".join(f"{moment:.7e}, {value}" for moment, value in ramp)
    cosine = f"(1 - cos({numpy.pi:.9f} * pwl(time, {table})))"
    return f"v={vdd - swing:.4f} + {swing / 2:.4f} * {cosine}", f"v={vdd:.4f} - {swing / 2:.4f} * {cosine}"


def neighbour_drivers(prefix, seeds, vdd, bits, start, active, drive=None):
    """Neighbour pairs a and b of a long route, driven like a select, loaded like a receiver.

    Idle pairs sit at the select's idle level. Active pairs send their own
    PRBS7 with raised-cosine edges, the first starting at start. drive gives
    the corner's swing, edge, source and termination (lane.neighbour_drive());
    without it the pairs take the tt values DRIVER_SWING, DRIVER_EDGE and
    SOURCE_OHMS.
    """
    drive = drive or {"swing": DRIVER_SWING, "edge": DRIVER_EDGE, "source": SOURCE_OHMS, "load": SOURCE_OHMS}
    lines = []
    for side, seed in zip("ab", seeds):
        name = f"{prefix}{side}"
        if active:
            sequence = measure.prbs7(state=seed, length=bits)
            wave_p, wave_n = pwl_pair(sequence, vdd, drive["swing"], drive["edge"], start)
            sources = [f"b{name}p {name}sp 0 {wave_p}", f"b{name}n {name}sn 0 {wave_n}"]
        else:
            idle = vdd - drive["swing"] / 2
            sources = [f"v{name}p {name}sp 0 {idle:.4f}", f"v{name}n {name}sn 0 {idle:.4f}"]
        lines += [
            *sources,
            f"r{name}sp {name}sp {name}ip {drive['source']:.3f}",
            f"r{name}sn {name}sn {name}in {drive['source']:.3f}",
            f"x{name}pi {name}ip {name}in pad_cap",
            f"x{name}po {name}op {name}on pad_cap",
            f"r{name}tp {name}op vbench {drive['load']:.3f}",
            f"r{name}tn {name}on vbench {drive['load']:.3f}",
        ]
    return lines


def route(kind, name, near, far, prefix):
    if kind == "short":
        return [f"x{name} {near} {far} chan_short"]
    pairs = " ".join(f"{prefix}{side}ip {prefix}{side}in {prefix}{side}op {prefix}{side}on" for side in "ab")
    return [f"x{name} {near} {far} {pairs} chan_long"]


def half_sources(halves, first, vdd):
    """PWL inputs of the kit's buffers that drive the tree, one half per word clock from first."""
    lines = []
    for bit in range(16):
        level = 0
        points = [(0.0, 0.0)]
        for index, half in enumerate(halves):
            value = (half >> bit) & 1
            if value == level:
                continue
            moment = first + index * WORD_CLOCK
            points += [(moment, level * vdd), (moment + HALF_EDGE, value * vdd)]
            level = value
        lines.append(f"vd{bit} d{bit}_a 0 pwl({points_text(points)})")
    lines += [f"xdrv{bit} d{bit}_a vss_logic vss_logic vlogic vlogic d{bit} sky130_fd_sc_hd__buf_2"
              for bit in range(16)]
    return lines


def bench_loads(netlist, folder):
    """Write the slice's other wires, the deskew line's own load and a spare bias sink."""
    text = pathlib.Path(netlist).read_text() + "".join((ROOT / "spice" / f"{level}.spice").read_text()
                                                       for level in LEVELS)
    subckts = loads.parse(text)
    ports = SHARED_TX + ["rck", "rckb"]
    lines = [".subckt slice_loads " + " ".join(ports) + " vdd vss"]
    reached = 0
    for net in ports:
        level, inner = ("rx_wire", net[1:]) if net.startswith("rck") else ("tx_wire", net)
        found = loads.gates(subckts, level, inner)
        reached += sum(found.values())
        far = f"{net}_far"
        lines += [f"c{net}a {net} vss {WIRE_FARADS / 2:.3e}", f"r{net} {net} {far} {WIRE_OHMS}",
                  f"c{net}b {far} vss {WIRE_FARADS / 2:.3e}"]
        lines += loads.load_lines(found, far, OTHER_WIRES, f"g{net}_")
    if not reached:
        raise LaneError("no shared clock net reaches a gate of the other wires")
    lines += [".ends slice_loads", "", ".subckt deskew_load outp outn vdd vss"]
    for net, port in (("dck", "outp"), ("dckb", "outn")):
        lines += loads.load_lines(loads.gates(subckts, "rx_wire", net), port, 1, f"g{port}_")
    lines += [".ends deskew_load", "", ".subckt bias_sink in vss",
              "xsink in in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35", ".ends bias_sink"]
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "loads.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def code_bits(code, high):
    return [high if (code >> bit) & 1 else "0" for bit in range(6)]


def trim_bits(value, high):
    """Trim magnitude bits 0 to 5, then the sign, as supply or ground."""
    return [high if bit else "0" for bit in trim_levels(value)]


def code_levels(code):
    if not 0 <= code < 64:
        raise LaneError(f"deskew code {code} is not a 6-bit code")
    return [(code >> bit) & 1 for bit in range(6)]


def trim_levels(value):
    if not 0 <= value < 128:
        raise LaneError(f"trim code {value} is not a 7-bit code")
    return [(value >> bit) & 1 for bit in range(7)]


def receive_codes(code, trims, vdd, switch=None):
    """Nodes of the deskew code and both trims at rx_wire, and the lines that drive the bits a switch moves.

    Without a switch every bit is tied to the receive supply or ground.
    """
    after = switch or {"code": code, "trims": trims, "time": 0.0}
    nodes, lines = [], []
    for name, before_bits, after_bits in (("dsk", code_levels(code), code_levels(after["code"])),
                                          ("tre", trim_levels(trims[0]), trim_levels(after["trims"][0])),
                                          ("tro", trim_levels(trims[1]), trim_levels(after["trims"][1]))):
        found, driven = register_bits(name, before_bits, after_bits, after["time"], "vrxd", vdd)
        nodes += found
        lines += driven
    return nodes, lines


# ---------------------------------------------------------------------------
# Lane deck
# ---------------------------------------------------------------------------
# Lane-mode vectors that the run reads by these names, first in the deck's wrdata
LANE_COLUMNS = {"data": "v(drp)-v(drn)", "wck250": "v(wck250)", "ck250": "v(ck250)", "ck125": "v(ck125)",
                "txd": "i(vtxd)", "rxd": "i(vrxd)", "clock": "i(vclk)", "dck": "v(xrxw.dck)", "d0": "v(d0)"}
PHASE_VECTORS = ["v(drp)-v(drn)", "v(xrxw.dck)", "v(dtp)-v(dtn)"]
NEAR_VECTORS  = [f"v(nd{side}ip)-v(nd{side}in)" for side in "ab"]
FAR_VECTORS   = [f"v({prefix}{side}op)-v({prefix}{side}on)" for prefix in ("nd", "nc") for side in "ab"]
NEIGHBOUR_SEEDS = {"nd": (0x15, 0x2A), "nc": (0x33, 0x4C)}
COMMON_MODE     = "v(dtp)+v(dtn)"     # transmit pads' common mode, read across a mode change


def lane_vectors(kind, mode, switched=False):
    """Vectors that a lane deck writes and its run reads, by name."""
    if mode == "skew":
        return list(PHASE_VECTORS)
    vectors = [*LANE_COLUMNS.values(), *[f"v(q{i})" for i in range(16)]]
    if kind == "long":
        vectors += FAR_VECTORS
    vectors += ["v(dtp)-v(dtn)"]
    if kind == "long":
        vectors += NEAR_VECTORS
    if switched:
        vectors += [COMMON_MODE]
    return vectors


def deck(kind, mode, header, netlist, vdd, code, stop, folder, start, halves=None, first=0.0, neighbours=None,
         trims=(0, 0), tail_ma=None, switch=None):
    """One ngspice deck: mode 'lane' sends the halves from first, mode 'skew' a clock-like pattern.

    neighbours is the long route's neighbour drive from lane.neighbour_drive(),
    with the tt bench values where it is not given. trims holds the even and
    odd samplers' 7-bit trim codes (sign in bit 6). tail_ma sets the mode pin
    of the data wire's and the forwarded clock's selects. A switch (time,
    tail_ma, code, trims) moves the mode pin and the receive codes together
    at its time, as the logic's registers reload them for the new mode.
    """
    if tail_ma is None:
        raise LaneError(f"the {kind} route's {mode} deck has no select mode")
    if switch and mode != "lane":
        raise LaneError("only a lane deck switches mode")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    receive, registers = receive_codes(code, trims, vdd, switch)
    lines = [
        f"* foyer-span lane, {kind} route, {mode}",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / level}.spice" for level in LEVELS],
        f".include {ROOT / 'channel' / 'pads.spice'}",
        f".include {ROOT / 'channel' / (kind + '.spice')}",
        f".include {bench_loads(netlist, folder)}",
        f".include {STDCELLS}",
        "",
        "* supply groups",
        *supply_lines(("txd", "rxd", "clk", "bench", "logic"), vdd, start),
        "vsslogic vss_logic 0 0",
        "",
        "* reference current and bench clock",
        "iref vclk iref 100u",
        *bench_clock(vdd),
        "",
        "* bias",
        BIAS.format(supply="vclk"),
        "xspare ib15 0 bias_sink",
        "",
        "* mode pin of both selects and the receive register bits that a switch moves",
        *mode_lines(tail_ma, vdd, switch),
        *registers,
        "",
        "* transmit",
        "xtxc ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b ib0 ib1 ib2 ib3 vclk 0 tx_clock",
        "xtxw " + " ".join(f"d{i}" for i in range(16)) + " ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b"
        " dtp dtn ib4 ib5 ib6 ib7 vtxd mode vtxd 0 tx_wire",
        "xtxf ck2g ck2gb ctp ctn ib8 ib9 ib10 ib11 vclk mode vclk 0 tx_fwdclk",
        "xload " + " ".join(SHARED_TX) + " rck rckb vclk 0 slice_loads",
        "",
        "* pads and routes",
        "xpdt dtp dtn pad_cap",
        "xpct ctp ctn pad_cap",
        *route(kind, "rdata", "dtp dtn", "drp drn", "nd"),
        *route(kind, "rclock", "ctp ctn", "crp crn", "nc"),
        "xpdr drp drn pad_cap",
        "xpcr crp crn pad_cap",
        "",
        "* receive",
        "xrxc crp crn rck rckb ib12 vclk 0 rx_clock",
        "xrxw drp drn rck rckb " + " ".join(receive) + " "
        + " ".join(f"q{i}" for i in range(16)) + " wck250 ib13 ib14 vrxd 0 rx_wire",
    ]
    bits = int(stop / UI) + 2
    offset = neighbours["start"] if neighbours else 0.0
    if kind == "long":
        lines += ["", "* neighbour pairs with their own PRBS7 seeds, idle in the phase run"]
        for prefix, seeds in NEIGHBOUR_SEEDS.items():
            lines += neighbour_drivers(prefix, seeds, vdd, bits, offset, mode == "lane", neighbours)

    lines += [""]
    if mode == "lane":
        lines += ["* halves from the serialiser, through the kit's buffers"]
        lines += half_sources(halves, first, vdd)
    else:
        lines += [f"rtie{i} d{i} {'vtxd' if i % 2 else '0'} 1" for i in range(16)]
    vectors = lane_vectors(kind, mode, bool(switch))
    lines += control(vectors, folder, ["* KLU halves the time of a step here", *transient(stop, start),
                                       "rusage totiter traniter tranpoints trantime"])
    return write_deck(lines, folder, f"{kind}_{mode}.sp"), vectors


def run_started(kind, mode, header, netlist, vdd, code, stop, folder, **extra):
    """Run a lane deck from the transient operating point, or from a supply ramp where that fails.

    Returns the start, the vectors, the folder of wave.txt, the log and the CPU seconds.
    """
    try:
        path, vectors = deck(kind, mode, header, netlist, vdd, code, stop, folder, "optran", **extra)
        log, cpu = run(path)
        return "optran", vectors, path.parent, log, cpu
    except LaneError:
        pass
    folder = pathlib.Path(folder) / "ramp"
    shift = RAMP_SETTLE_UI * UI
    if "first" in extra:
        extra = dict(extra, first=extra["first"] + shift)
    if extra.get("switch"):
        extra = dict(extra, switch=dict(extra["switch"], time=extra["switch"]["time"] + shift))
    path, vectors = deck(kind, mode, header, netlist, vdd, code, stop + shift, folder, "ramp", **extra)
    log, cpu = run(path)
    return "ramp", vectors, path.parent, log, cpu


# ---------------------------------------------------------------------------
# Deskew line deck
# ---------------------------------------------------------------------------
def line_deck(header, netlist, vdd, codes, folder):
    """Lines at several codes, each driven by one bench edge through 50 ohm and loaded as in the wire."""
    folder = pathlib.Path(folder).resolve()
    wave_p = points_text([(0, 0), (LINE_EDGE, 0), (LINE_EDGE + CLOCK_EDGE, vdd)])
    wave_n = points_text([(0, vdd), (LINE_EDGE, vdd), (LINE_EDGE + CLOCK_EDGE, 0)])
    lines = [
        "* foyer-span deskew line delays",
        f".include {header}",
        f".include {netlist}",
        f".include {bench_loads(netlist, folder)}",
        f"vdd vdd 0 {vdd}",
        f"vstepp stepp 0 pwl({wave_p})",
        f"vstepn stepn 0 pwl({wave_n})",
    ]
    vectors = []
    for code in codes:
        lines += [
            f"rsp{code} stepp ck{code} {SOURCE_OHMS}",
            f"rsn{code} stepn ckb{code} {SOURCE_OHMS}",
            f"xline{code} ck{code} ckb{code} " + " ".join(code_bits(code, "vdd")) + f" out{code} outb{code} vdd 0 rx_deskew",
            f"xload{code} out{code} outb{code} vdd 0 deskew_load",
        ]
        vectors += [f"v(ck{code})", f"v(out{code})", f"v(outb{code})"]
    done = " ".join(f"when v(out{code}) > {LINE_DONE * vdd:.4f} when v(outb{code}) < {(1 - LINE_DONE) * vdd:.4f}"
                    for code in codes)
    lines += control(vectors, folder, [f"stop {done}", f"tran 2p {LINE_STOP:.3e} 0 4p"])
    return write_deck(lines, folder, "line.sp"), vectors


def line_delays(header, netlist, vdd, codes, folder):
    """Mean delay of the line's rising true and falling complement outputs at each code.

    The codes run LINE_GROUP lines to a deck, one deck after another, since
    ngspice holds about 0.3 GB for each line.
    """
    delays, cpu = {}, 0.0
    for index in range(0, len(codes), LINE_GROUP):
        group = codes[index:index + LINE_GROUP]
        found, spent = group_delays(header, netlist, vdd, group, pathlib.Path(folder) / f"codes_{group[0]}")
        delays.update(found)
        cpu += spent
    return delays, cpu


def group_delays(header, netlist, vdd, codes, folder):
    path, vectors = line_deck(header, netlist, vdd, codes, folder)
    _, cpu = run(path)
    time_axis, waves = waveform(path.parent, vectors)
    delays = {}
    for code in codes:
        clock, true, complement = named_vectors(waves, [f"v(ck{code})", f"v(out{code})", f"v(outb{code})"])
        start = measure.crossings(time_axis, clock, vdd / 2, True)
        if not len(start):
            raise LaneError(f"the line input at code {code} never crosses")
        edges = []
        for output, rising in ((true, True), (complement, False)):
            end = measure.crossings(time_axis, output, vdd / 2, rising)
            end = end[end > start[0]]
            if not len(end):
                raise LaneError(f"the line at code {code} passes no edge to its {'true' if rising else 'complement'} output")
            edges.append(end[0] - start[0])
        delays[code] = float(numpy.mean(edges))
    return delays, cpu


# ---------------------------------------------------------------------------
# Launch timing
# ---------------------------------------------------------------------------
def launch_margin(time_axis, ck250, d0, vdd):
    """Least distance (s) of a change at the tree's input inside the low phase of ck250.

    The tree's first level captures at the ck250 fall and its d0 latches are
    open while ck250 is high, so a half must change while ck250 is low. A
    change in the high phase gives a negative margin.
    """
    falls = measure.crossings(time_axis, ck250, vdd / 2, False)
    rises = measure.crossings(time_axis, ck250, vdd / 2, True)
    changes = numpy.concatenate([measure.crossings(time_axis, d0, vdd / 2, rising) for rising in (True, False)])
    if not falls.size or not rises.size or not changes.size:
        raise LaneError("the tree's input d0 or ck250 never switches")
    margins = []
    for change in changes:
        before, after = falls[falls <= change], rises[rises > change]
        if not before.size or not after.size:
            continue
        low = rises[(rises > before[-1]) & (rises <= change)]
        margins.append(-1.0 if low.size else min(change - before[-1], after[0] - change))
    if not margins:
        raise LaneError("no change at the tree's input lies between two ck250 edges")
    return float(min(margins))


def launch_time(time_axis, ck250, vdd, shift=0.0, failure=LaneError, context=""):
    """First half change, LAUNCH_DELAY after the mean ck250 fall of a probe, at LAUNCH_FROM or later.

    shift is the probe's time shift of a ramp start. Falls ahead of
    LAUNCH_FROM are left out, as the dividers are still starting there.
    """
    falls = measure.crossings(time_axis, ck250, vdd / 2, False) - shift
    falls = falls[falls >= LAUNCH_FROM]
    if not falls.size:
        raise failure(f"ck250 never falls in the probe after {LAUNCH_FROM * 1e9:g} ns{context}")
    first = phase(falls, WORD_CLOCK) + LAUNCH_DELAY
    while first < LAUNCH_FROM:
        first += WORD_CLOCK
    return first


def launched(attempt, vdd, failure=LaneError, context=""):
    """A deck run whose halves change at the tree's input in the low phase of ck250.

    attempt(first) runs the deck with the first half change at first, and
    attempt(None) runs it as a probe to PROBE_STOP with the halves held low.
    Each returns a dict with at least time, ck250, d0, cpu and shift (the time
    shift of a ramp start). Until the first change the probe is the same
    circuit from the same transient operating point, so its dividers start in
    the run's own state. The run is returned with first, margin and the CPU
    seconds of both, and a change outside the low phase is a failure.
    """
    probe = attempt(None)
    first = launch_time(probe["time"], probe["ck250"], vdd, probe["shift"], failure, context)
    found = attempt(first)
    margin = launch_margin(found["time"], found["ck250"], found["d0"], vdd)
    if margin < CAPTURE_MIN:
        where = "in the high phase" if margin < 0 else f"{margin * 1e12:.0f} ps inside the low phase"
        raise failure(f"a half changes {where} of ck250, timed from the probe's falls{context}")
    return dict(found, first=first, margin=margin, cpu=probe["cpu"] + found["cpu"])
