#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py    block characterisation, peak-distortion model and training
# ---------------------------------------------------------------------------
"""Characterises the blocks at one corner, builds the model and trains on it.

Prints its figures as `name = value`. Under signoff the corner comes from
$SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST. Standalone, `--corner tt`
takes build/corners/tt.spice and the blocks listed in signoff/lane.toml, a
block's extracted netlist where it names one, and `--schematic` every block's
schematic. Each route runs in its own select mode (8 mA long, 4 mA short).

Every time base starts at a launch, which lies LEAD ahead of the driving
pair's zero crossing at its near-end pad, on the bit grid of that pair. The
slice launches all its wires from one clock with equal selects, so in the
model's own eye the neighbours launch with the victim, and their crosstalk,
measured from the lane's bench sources, is scaled to the victim's near-end
swing.
"""

import concurrent.futures
import dataclasses
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import lane_decks as decks  # noqa: E402
import measure  # noqa: E402
from model import budget, comparison, superposition  # noqa: E402
from model.inputs import Edges, Inputs, ModelError, save  # noqa: E402

ROOT       = decks.ROOT
UI         = decks.UI
WORD_CLOCK = decks.WORD_CLOCK
ROUTES     = decks.ROUTES
CODES      = 64
WIRES      = 8


class ModelBenchError(decks.LaneError):
    pass


# ---------------------------------------------------------------------------
# Stated figures
# ---------------------------------------------------------------------------
# Gaussian input noise and random clock-to-data jitter, rms. ngspice's
# devices are silent in transient, so these are budget figures.
NOISE_MV         = {"tt": 1.0}
NOISE_WORST_MV   = 1.5
JITTER_PS        = 1.0
IDLE_OFFSET_MV   = 7.0     # transmit pair mismatch left by idle calibration, 3 sigma
APERTURE_UI      = 0.08
TRANSMIT_DUTY_UI = 0.04    # where the odd-position edges cannot be measured

# Wires 1 to 7 of the slice are wire 0 moved by fixed skews and given raw
# sampler offsets of the mismatch run's size, both drawn from one seed.
SEED              = 1
WIRE_SKEW_SPAN    = UI
WIRE_OFFSET_SIGMA = 10.0   # mV, the sampler's raw offset sigma at tt

# ---------------------------------------------------------------------------
# Edge runs
# ---------------------------------------------------------------------------
# The select's idle data pair changes a UI ahead of its turn and kicks the
# pads, so a record opens 1.5 UI ahead of its edge's near-end crossing.
LEAD = 1.5 * UI

# Halves into the 16:2 tree, one per word clock. d[i] leaves at serial
# position i, so a half of ones starts on an even bit and 0xfffe on an odd
# one. Each edge is followed by at least 16 steady bits.
EDGE_HALVES  = [0x0000, 0x0000, 0xFFFF, 0x0000, 0xFFFE, 0x0001, 0x0000, 0x0000]
EDGE_ORDER   = [(True, 0), (False, 0), (True, 1), (False, 1)]      # (rising, parity)
EDGE_SPACING = [16, 17, 16]                                      # UI between the edges
EDGE_FROM    = 2           # halves before the first edge, flushing the tree's start-up content
EDGE_LAST    = 5           # half that holds the last edge
EDGE_TAIL    = 10e-9       # run past the last edge's half change
RECORD_UI    = 16
STEP         = 1e-12
MAX_STEP     = "5p"
EDGE_SLACK   = 20e-12      # tolerance on the spacing of the edges
TX_LEVELS    = ["tx_tree16", "tx_clock", "tx_wire"]
EDGE_VECTORS = ["v(dtp)-v(dtn)", "v(drp)-v(drn)", "v(ck250)", "v(d0)"]
STATIC       = {"ck2g": 0, "ck2gb": 1, "ck1g": 0, "ck1gb": 1, "ck500": 0, "ck500b": 1, "ck250": 0, "ck250b": 1}

# Neighbour edges: a rises and falls, then b, one record apart
NEIGHBOUR_PREFIX = "nd"
NEIGHBOUR_SEEDS  = (0x15, 0x2A)
NEIGHBOURS       = ("a", "b")
NEIGHBOUR_START  = 8e-9      # clear of the victim's settling after the operating point, -38 mV at 1 ns at ff
NEIGHBOUR_PADS   = [f"v({NEIGHBOUR_PREFIX}{side}ip)-v({NEIGHBOUR_PREFIX}{side}in)" for side in NEIGHBOURS]

# ---------------------------------------------------------------------------
# Sampler run
# ---------------------------------------------------------------------------
# Each value holds the input for one 500 ps clock cycle and changes midway
# between the odd and the next even decision, so both samplers see it.
CLOCK_START  = 200e-12     # first rising clock edge begins
CYCLE        = 500e-12
CHANGE       = 340e-12     # value changes this long after a clock rise begins
INPUT_EDGE   = 50e-12
READ_DELAY   = 445e-12     # decision read from q after its clock edge, as in the sampler bench
RAMP_MV      = 6.0
RAMP_POINTS  = 49
ALTERNATE_MV = (6.0, 0.25, 0.25)         # from, to, step
# The trim ramp is fine where full scale is expected and coarse out to 400 mV,
# so that a receive termination far from its value still leaves the
# threshold inside it.
TRIM_RAMP_MV = [*numpy.arange(0.0, 60.0, 10.0), *numpy.arange(60.0, 140.0, 1.5), *numpy.arange(140.0, 400.1, 10.0)]
SETTLE       = 6
SAMPLER_VECTORS = ["v(ck)", "v(padp)-v(padn)", "v(qe)", "v(qo)"]

# ---------------------------------------------------------------------------
# Deskew line
# ---------------------------------------------------------------------------
# The line's delay is the sum of its bit weights, except near code 32 where
# the loads of adjacent stages interact. Both halves of the range are
# interpolated by bit weights between measured ends.
LINE_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def control(vectors, folder, stop, start, max_step=MAX_STEP):
    return decks.control(vectors, folder, decks.transient(stop, start, max_step, "1p"))


def run_deck(build, folder, starts=("op", "optran")):
    """Run a deck from the first start that converges: its DC operating point, or the transient one.

    Returns the time axis, the deck's vectors by name, the CPU seconds and the start.
    """
    for start in starts:
        path, vectors = build(folder / start, start)
        try:
            _, spent = decks.run(path)
        except decks.LaneError as error:
            failure = error
            continue
        time_axis, waves = decks.waveform(path.parent, vectors)
        return time_axis, waves, spent, start
    raise ModelBenchError(f"neither start converged: {failure}")


# ---------------------------------------------------------------------------
# Records from the edge runs
# ---------------------------------------------------------------------------
def grid_launches(moments, ui=UI):
    """Launch of each crossing on the common bit grid, and each crossing's lateness against it."""
    moments = numpy.asarray(moments, dtype=float)
    offset = decks.phase(moments, ui)
    points = offset + numpy.round((moments - offset) / ui) * ui
    return points - LEAD, moments - points


def near_crossings(time_axis, near, after):
    """Zero crossings of the near-end pad after a moment, as (time, rising) in time order."""
    return sorted([(moment, rising) for rising in (True, False)
                   for moment in measure.crossings(time_axis, near, 0.0, rising) if moment > after])


def matches(found, order, spacing):
    if [rising for _, rising in found] != [rising for rising, _ in order]:
        return False
    gaps = numpy.diff([moment for moment, _ in found])
    return bool(numpy.all(numpy.abs(gaps - numpy.asarray(spacing) * UI) <= EDGE_SLACK))


def edge_crossings(time_axis, near, after, order, spacing):
    """Near-end crossings after a moment, checked against the expected directions and spacing."""
    found = near_crossings(time_axis, near, after)
    if not matches(found, order, spacing):
        raise ModelBenchError(f"near-end crossings {[(round(m * 1e12), r) for m, r in found]} ps"
                              f" are not the {len(order)} expected edges {spacing} UI apart")
    return numpy.array([moment for moment, _ in found])


def records(time_axis, far, launches, length=RECORD_UI * UI, step=STEP):
    """Far-end records on a uniform step from each launch."""
    grid = numpy.arange(int(round(length / step)) + 1) * step
    cuts = []
    for launch in launches:
        if launch < time_axis[0] or launch + grid[-1] > time_axis[-1]:
            raise ModelBenchError(f"a record from {launch * 1e9:.3f} ns runs past the simulated"
                                  f" {time_axis[0] * 1e9:.3f} to {time_axis[-1] * 1e9:.3f} ns")
        cuts.append(numpy.interp(launch + grid, time_axis, far))
    return cuts


def settled_swing(time_axis, near, launches, rising, span=4 * UI, length=RECORD_UI * UI):
    """Near-end swing (V): median level over the last span of each record, highs less lows.

    The median passes over the select's dips at the bit boundaries.
    """
    levels = {True: [], False: []}
    for launch, direction in zip(launches, rising):
        window = (time_axis >= launch + length - span) & (time_axis <= launch + length)
        if not window.any():
            raise ModelBenchError("no near-end samples at the end of a record")
        levels[direction].append(numpy.median(near[window]))
    if not levels[True] or not levels[False]:
        raise ModelBenchError("a swing needs a rising and a falling record")
    return float(numpy.mean(levels[True]) - numpy.mean(levels[False]))


def victim_edges(time_axis, near, far, after):
    """Victim edges, the transmit duty-cycle error (s) and the near-end swing (V).

    The duty-cycle error is how much later the odd-position edges cross at
    the near-end pad than the even ones, on the common grid, and the two
    parities are averaged. The even-position edges must be clean. Where the
    odd-position ones are not, because the transmit wire sent a bit next to
    them wrong, the even ones stand alone and the duty-cycle error is None.
    """
    found = near_crossings(time_axis, near, after)
    order, spacing = EDGE_ORDER, EDGE_SPACING
    if not matches(found, order, spacing):
        order, spacing = EDGE_ORDER[:2], EDGE_SPACING[:1]
        if not matches(found[:2], order, spacing):
            raise ModelBenchError(f"near-end crossings {[(round(m * 1e12), r) for m, r in found]} ps"
                                  f" do not start with the even-position rise and fall {spacing} UI apart")
        found = found[:2]
    moments = numpy.array([moment for moment, _ in found])
    launches, lateness = grid_launches(moments)
    cuts = dict(zip(order, records(time_axis, far, launches)))
    late = dict(zip(order, lateness))
    swing = settled_swing(time_axis, near, launches, [rising for rising, _ in order])
    if len(order) == 2:
        return Edges(cuts[(True, 0)], cuts[(False, 0)]), None, swing
    rise = (cuts[(True, 0)] + cuts[(True, 1)]) / 2
    fall = (cuts[(False, 0)] + cuts[(False, 1)]) / 2
    duty = ((late[(True, 1)] - late[(True, 0)]) + (late[(False, 1)] - late[(False, 0)])) / 2
    return Edges(rise, fall), float(duty), swing


def neighbour_edges(time_axis, near, far, after):
    """Crosstalk of one neighbour's rising then falling edge, from the victim's level before it, and its near-end swing."""
    moments = edge_crossings(time_axis, near, after, [(True, 0), (False, 0)], [RECORD_UI])
    launches, _ = grid_launches(moments)
    rise, fall = records(time_axis, far, launches)
    return Edges(rise - rise[0], fall - fall[0]), settled_swing(time_axis, near, launches, [True, False])


def scaled(edges, factor):
    return Edges(edges.rise * factor, edges.fall * factor)


# ---------------------------------------------------------------------------
# Edge decks
# ---------------------------------------------------------------------------
def receive_load(vdd):
    """Termination and both samplers at the far-end pads, their clock held with the even one tracking."""
    return [
        "xterm drp drn vrxd 0 rx_term",
        "vsck sck 0 0",
        f"vsckb sckb 0 {vdd}",
        "xeven drp drn sck sckb 0 0 0 0 0 0 0 qe qeb ib13 vrxd 0 rx_sampler",
        "xodd drp drn sckb sck 0 0 0 0 0 0 0 qo qob ib14 vrxd 0 rx_sampler",
    ]


def step_bits(count, first, length=RECORD_UI):
    bits = [0] * count
    for index in range(first, first + length):
        bits[index] = 1
    return bits


def neighbour_lines(vdd, steps):
    """The lane's neighbour pairs, idle, with each side in steps sending one pulse of RECORD_UI bits.

    steps maps a side to the bit at which its pulse starts. The pair's swing is
    read back from its idle level, which sits half a swing below vdd.
    """
    idle = decks.neighbour_drivers(NEIGHBOUR_PREFIX, NEIGHBOUR_SEEDS, vdd, 8, 0.0, False)
    count = max(steps.values(), default=0) + 2 * RECORD_UI
    lines = []
    for line in idle:
        tokens = line.split()
        side = tokens[0][1 + len(NEIGHBOUR_PREFIX):2 + len(NEIGHBOUR_PREFIX)]
        polarity = tokens[0][-1]
        source = tokens[0] in (f"v{NEIGHBOUR_PREFIX}{side}p", f"v{NEIGHBOUR_PREFIX}{side}n")
        if source and side in steps:
            swing = 2 * (vdd - float(tokens[3]))
            wave_p, wave_n = decks.pwl_pair(step_bits(count, steps[side]), vdd, swing, decks.DRIVER_EDGE, 0.0)
            line = f"b{tokens[0][1:]} {tokens[1]} 0 {wave_p if polarity == 'p' else wave_n}"
        lines.append(line)
    if sum(line.startswith("b") for line in lines) != 2 * len(steps):
        raise ModelBenchError(f"the lane's neighbour drivers have no sources to step: {idle[:2]}")
    return lines


def edge_deck(kind, header, netlist, vdd, halves, first, stop, folder, start, tail_ma=None):
    """The transmit wire with its clock path, sending halves, through pads and route into the receive load.

    The forwarded clock's driver is left out, so ck2g carries the wire and
    the other wires' gate loads but not the forwarded copy. The samplers'
    clock is held, the even one tracking and the odd one latching. tail_ma
    sets the select's mode pin.
    """
    if tail_ma is None:
        raise ModelBenchError(f"the {kind} route's edge deck has no select mode")
    folder = pathlib.Path(folder).resolve()
    lines = [
        f"* foyer-span model bench, {kind} route edges",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / level}.spice" for level in TX_LEVELS],
        f".include {ROOT / 'channel' / 'pads.spice'}",
        f".include {ROOT / 'channel' / (kind + '.spice')}",
        f".include {decks.bench_loads(netlist, folder)}",
        f".include {decks.STDCELLS}",
        "",
        "* supplies, reference and bench clock",
        *decks.supply_lines(("txd", "rxd", "clk", "bench", "logic"), vdd),
        "vsslogic vss_logic 0 0",
        "iref vclk iref 100u",
        *decks.bench_clock(vdd),
        "",
        "* bias, with the outputs of the blocks left out sunk as their inputs would",
        decks.BIAS.format(supply="vclk"),
        *[f"xsink{i} ib{i} 0 bias_sink" for i in (8, 9, 10, 11, 12, 15)],
        "",
        "* mode pin",
        *decks.mode_lines(tail_ma, vdd),
        "",
        "* transmit wire and the other wires' clock loads",
        "xtxc ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b ib0 ib1 ib2 ib3 vclk 0 tx_clock",
        "xtxw " + " ".join(f"d{i}" for i in range(16)) + " ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b"
        " dtp dtn ib4 ib5 ib6 ib7 vtxd mode vtxd 0 tx_wire",
        "xload " + " ".join(decks.SHARED_TX) + " 0 0 vclk 0 slice_loads",
        "",
        "* pads, route and receive load",
        "xpdt dtp dtn pad_cap",
        *decks.route(kind, "rdata", "dtp dtn", "drp drn", NEIGHBOUR_PREFIX),
        "xpdr drp drn pad_cap",
        *receive_load(vdd),
    ]
    if kind == "long":
        lines += ["", "* idle neighbour pairs"]
        lines += neighbour_lines(vdd, {})
    lines += ["", "* halves through the kit's buffers"]
    lines += decks.half_sources(halves, first, vdd)
    lines += control(EDGE_VECTORS, folder, stop, start)
    return decks.write_deck(lines, folder, f"{kind}_edges.sp"), list(EDGE_VECTORS)


def crosstalk_deck(header, netlist, vdd, stop, folder, start):
    """The long route with the victim's transmit wire in electrical idle and each neighbour stepping in turn.

    The victim's select is in the long route's mode.
    """
    steps = {side: int(round(NEIGHBOUR_START / UI)) + 2 * index * RECORD_UI for index, side in enumerate(NEIGHBOURS)}
    folder = pathlib.Path(folder).resolve()
    lines = [
        "* foyer-span model bench, neighbour crosstalk on the long route",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / level}.spice" for level in ("tx_tree16", "tx_wire")],
        f".include {ROOT / 'channel' / 'pads.spice'}",
        f".include {ROOT / 'channel' / 'long.spice'}",
        f".include {decks.bench_loads(netlist, folder)}",
        f".include {decks.STDCELLS}",
        "",
        "* supplies and reference",
        *decks.supply_lines(("txd", "rxd", "clk", "bench", "logic"), vdd),
        "vsslogic vss_logic 0 0",
        "iref vclk iref 100u",
        decks.BIAS.format(supply="vclk"),
        *[f"xsink{i} ib{i} 0 bias_sink" for i in (0, 1, 2, 3, 8, 9, 10, 11, 12, 15)],
        "",
        "* mode pin",
        *decks.mode_lines(decks.ROUTE_MA["long"], vdd),
        "",
        "* victim wire in electrical idle, its clocks stopped",
        *[f"v{net} {net} 0 {level * vdd}" for net, level in STATIC.items()],
        "xtxw " + " ".join("0" for _ in range(16)) + " " + " ".join(STATIC)
        + " dtp dtn ib4 ib5 ib6 ib7 0 mode vtxd 0 tx_wire",
        "",
        "* pads, route and receive load",
        "xpdt dtp dtn pad_cap",
        *decks.route("long", "rdata", "dtp dtn", "drp drn", NEIGHBOUR_PREFIX),
        "xpdr drp drn pad_cap",
        *receive_load(vdd),
        "",
        "* neighbour pairs",
        *neighbour_lines(vdd, steps),
    ]
    vectors = ["v(drp)-v(drn)", *NEIGHBOUR_PADS]
    lines += control(vectors, folder, stop, start)
    return decks.write_deck(lines, folder, "crosstalk.sp"), vectors


def edge_run(kind, header, netlist, vdd, folder, tail_ma):
    """Victim edges of one route in one mode, with the halves timed from a probe of the same deck."""
    def attempt(first):
        if first is None:
            stop, halves, first, where = decks.PROBE_STOP, [], 0.0, folder / "probe"
        else:
            stop, halves, where = first + EDGE_LAST * WORD_CLOCK + EDGE_TAIL, EDGE_HALVES, folder / "run"
        # At ff the DC operating point fails and ngspice's own fallback ran for
        # over ten CPU minutes, so the wire starts as the lane does.
        time_axis, waves, spent, start = run_deck(
            lambda where, start: edge_deck(kind, header, netlist, vdd, halves, first, stop, where, start, tail_ma),
            where, ("optran",))
        near, far, ck250, d0 = decks.named_vectors(waves, EDGE_VECTORS)
        return {"time": time_axis, "near": near, "far": far, "ck250": ck250, "d0": d0, "cpu": spent,
                "start": start, "shift": 0.0}

    timed = decks.launched(attempt, vdd, ModelBenchError, " in the edge run")
    edges, duty, swing = victim_edges(timed["time"], timed["near"], timed["far"],
                                      timed["first"] + EDGE_FROM * WORD_CLOCK)
    return {"edges": edges, "duty": duty, "swing": swing, "cpu": timed["cpu"], "start": timed["start"],
            "launch_margin": timed["margin"]}


def crosstalk_run(header, netlist, vdd, folder):
    stop = NEIGHBOUR_START + (2 * len(NEIGHBOURS) + 0.5) * RECORD_UI * UI
    time_axis, waves, cpu, start = run_deck(
        lambda where, start: crosstalk_deck(header, netlist, vdd, stop, where, start), folder)
    far, *nears = decks.named_vectors(waves, ["v(drp)-v(drn)", *NEIGHBOUR_PADS])
    edges, swings = {}, {}
    for side, near in zip(NEIGHBOURS, nears):
        edges[side], swings[side] = neighbour_edges(time_axis, near, far, 0.0)
    return {"edges": edges, "swings": swings, "cpu": cpu, "start": start}


# ---------------------------------------------------------------------------
# Sampler offset, sensitivity and trim full scale
# ---------------------------------------------------------------------------
def sampler_schedule():
    """Input (V), trim code and purpose of each clock cycle."""
    schedule = []

    def add(values, code, purpose):
        schedule.extend([(0.0, code, "settle")] * SETTLE)
        schedule.extend((1e-3 * value, code, purpose) for value in values)

    ramp = list(numpy.linspace(-RAMP_MV, RAMP_MV, RAMP_POINTS))
    add(ramp + ramp[::-1], 0, "threshold")
    high, low, step = ALTERNATE_MV
    alternate = []
    for amplitude in numpy.arange(high, low - step / 2, -step):
        alternate += [amplitude, -amplitude]
    add(alternate, 0, "threshold")
    climb = [float(value) for value in TRIM_RAMP_MV]
    add(climb, 63, "plus")
    add([-value for value in climb], -63, "minus")
    return schedule


def change_times(count):
    """Moment at which value k (k >= 1) replaces value k - 1."""
    return CLOCK_START + CHANGE + (numpy.arange(1, count) - 1) * CYCLE


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points) + ")"


def held(values, edge):
    """PWL points of a value held for each cycle and changed at change_times."""
    points = [(0.0, values[0])]
    for moment, before, after in zip(change_times(len(values)), values[:-1], values[1:]):
        if after != before:
            points += [(moment, before), (moment + edge, after)]
    return points


def sampler_deck(header, netlist, vdd, schedule, folder, start, tail_ma=None):
    """Both samplers on one termination, an input held per cycle, the trim register stepping.

    The idle transmitter draws half of tail_ma from each pad, which sets the
    samplers' common mode.
    """
    if tail_ma is None:
        raise ModelBenchError("the sampler deck has no select mode")
    decks.mode_level(tail_ma)
    values = [value for value, _, _ in schedule]
    codes = [code for _, code, _ in schedule]
    stop = CLOCK_START + CHANGE + len(schedule) * CYCLE
    rise = CLOCK_START - decks.CLOCK_EDGE / 2
    edge = decks.CLOCK_EDGE
    lines = [
        "* foyer-span model bench, sampler offset, sensitivity and trim",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        f"vsupply vdd 0 {vdd}",
        "iref vdd iref 100u",
        decks.BIAS.format(supply="vdd"),
        "",
        "* idle transmitter and receive pads, as in the sampler bench",
        "xbackp vdd padp sky130_fd_pr__res_generic_po w=12 l=10.2 r=9.2",
        "xbackn vdd padn sky130_fd_pr__res_generic_po w=12 l=10.2 r=9.2",
        f"ipadp padp 0 {tail_ma / 2:g}m",
        f"ipadn padn 0 {tail_ma / 2:g}m",
        "* idiff moves current between the pads: 50 ohm per side in parallel gives -50 ohm differential",
        "idiff padp padn " + pwl([(moment, -value / 50) for moment, value in held(values, INPUT_EDGE)]),
        "cpadp padp 0 200f",
        "cpadn padn 0 200f",
        "xterm padp padn vdd 0 rx_term",
        "",
        "* sampling clock, CMOS levels with 30 ps edges through 50 ohm",
        f"vck ckdrive 0 pulse(0 {vdd} {rise:.4e} {edge} {edge} {UI - edge} {CYCLE})",
        f"vckb ckbdrive 0 pulse({vdd} 0 {rise:.4e} {edge} {edge} {UI - edge} {CYCLE})",
        "rck ckdrive ck 50",
        "rckb ckbdrive ckb 50",
        "",
        "* trim register through 200 ohm",
    ]
    for bit in range(6):
        levels = [vdd * ((abs(code) >> bit) & 1) for code in codes]
        lines += [f"vtrim{bit} tdrive{bit} 0 {pwl(held(levels, 100e-12))}", f"rtrim{bit} tdrive{bit} trim{bit} 200"]
    lines += [f"vsign sdrive 0 {pwl(held([vdd * (code > 0) for code in codes], 100e-12))}", "rsign sdrive sign 200"]
    lines += [
        "",
        "* samplers: even decides at the ck rise, odd at its fall",
        "xeven padp padn ck ckb trim0 trim1 trim2 trim3 trim4 trim5 sign qe qeb ib13 vdd 0 rx_sampler",
        "xodd padp padn ckb ck trim0 trim1 trim2 trim3 trim4 trim5 sign qo qob ib14 vdd 0 rx_sampler",
        *[f"c{net} {net} 0 10f" for net in ("qe", "qeb", "qo", "qob")],
    ]
    lines += control(SAMPLER_VECTORS, folder, stop, start, "10p")
    return decks.write_deck(lines, folder, "sampler.sp"), list(SAMPLER_VECTORS)


def split_threshold(inputs, decisions):
    """Threshold (V) and the width (V) of the band that holds it and every inconsistent decision.

    The band runs from the lowest input decided one to the highest decided
    zero, whichever way round they lie.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    decisions = numpy.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise ModelBenchError("the sampler decided one way only, so its threshold lies outside the inputs")
    lowest_one = inputs[decisions].min()
    highest_zero = inputs[~decisions].max()
    return float((lowest_one + highest_zero) / 2), float(abs(lowest_one - highest_zero))


def sampler_figures(time_axis, clock, differential, even, odd, schedule, vdd):
    """Offset and band of each sampler at code 0, and its threshold at codes +63 and -63 (V)."""
    changes = change_times(len(schedule))
    bounds = numpy.concatenate([[time_axis[0]], changes, [time_axis[-1]]])
    found = {}
    for name, output, rising in (("even", even, True), ("odd", odd, False)):
        instants = measure.crossings(time_axis, clock, vdd / 2, rising)
        instants = instants[instants + READ_DELAY < time_axis[-1]]
        index = numpy.searchsorted(changes, instants, side="right")
        decided = numpy.interp(instants + READ_DELAY, time_axis, output) > vdd / 2
        level = numpy.array([measure.mean(time_axis, differential, bounds[k] + INPUT_EDGE, bounds[k + 1])
                             for k in index])
        purposes = numpy.array([schedule[k][2] for k in index])
        expected = numpy.array([schedule[k][0] for k in index])
        figures = {}
        for purpose in ("threshold", "plus", "minus"):
            chosen = purposes == purpose
            if not chosen.any():
                raise ModelBenchError(f"no {name} decision in the {purpose} steps")
            figures[purpose] = split_threshold(level[chosen], decided[chosen])

        # the largest inputs of the code 0 steps must be decided right
        chosen = (purposes == "threshold") & (numpy.abs(expected) >= 0.9e-3 * RAMP_MV)
        if not numpy.array_equal(decided[chosen], expected[chosen] > 0):
            raise ModelBenchError(f"the {name} sampler got a {RAMP_MV:g} mV input wrong")
        offset, band = figures["threshold"]
        plus, minus = figures["plus"][0] - offset, offset - figures["minus"][0]
        if plus <= 0 or minus <= 0:
            raise ModelBenchError(f"the {name} trim moves the threshold by {plus * 1e3:+.1f} and"
                                  f" {-minus * 1e3:+.1f} mV at codes +63 and -63, not apart")
        found[name] = {"offset": offset, "band": band, "plus": plus, "minus": minus}
    return found


def sampler_run(header, netlist, vdd, folder, tail_ma):
    schedule = sampler_schedule()
    time_axis, waves, cpu, start = run_deck(
        lambda where, start: sampler_deck(header, netlist, vdd, schedule, where, start, tail_ma), folder)
    clock, differential, even, odd = decks.named_vectors(waves, SAMPLER_VECTORS)
    found = sampler_figures(time_axis, clock, differential, even, odd, schedule, vdd)
    full_scale = numpy.mean([found[name][side] for name in found for side in ("plus", "minus")])
    return {"offset_mv": [1e3 * found[name]["offset"] for name in ("even", "odd")],
            "sensitivity_mv": 1e3 * max(found[name]["band"] for name in found),
            "full_scale_mv": 1e3 * float(full_scale), "detail": found, "cpu": cpu}


# ---------------------------------------------------------------------------
# Deskew line
# ---------------------------------------------------------------------------
def bit_weight_delays(measured, codes=CODES):
    """Delay of every code from measured codes 0, 1, 2, 4, 8, 16, 31, 32 and 63.

    Codes below 32 add the low five bits' weights scaled to meet code 31, and
    codes from 32 add them to code 32, scaled to meet code 63.
    """
    missing = [code for code in LINE_CODES if code not in measured]
    if missing:
        raise ModelBenchError(f"line delays of codes {missing} are missing")
    base = measured[0]
    weights = numpy.array([measured[1 << bit] - base for bit in range(5)])
    if numpy.any(weights <= 0):
        raise ModelBenchError(f"bit weights {numpy.round(weights * 1e12, 2)} ps do not all delay")
    low = (measured[31] - base) / weights.sum()
    high = (measured[63] - measured[32]) / weights.sum()
    delays = []
    for code in range(codes):
        bits = numpy.array([(code >> bit) & 1 for bit in range(5)])
        start, scale = (base, low) if code < 32 else (measured[32], high)
        delays.append(start + scale * float(bits @ weights))
    delays = numpy.array(delays)
    if numpy.any(numpy.diff(delays) <= 0):
        raise ModelBenchError("the line's delay does not grow with its code")
    return delays, {"low_scale": float(low), "high_scale": float(high)}


def line_run(header, netlist, vdd, folder):
    measured, cpu = decks.line_delays(header, netlist, vdd, LINE_CODES, folder)
    delays, scales = bit_weight_delays(measured)
    return {"delays": delays, "scales": scales, "measured": measured, "cpu": cpu}


# ---------------------------------------------------------------------------
# Sampling clock
# ---------------------------------------------------------------------------
def falling_lateness(time_axis, clock, vdd, skip):
    """How much later (s) the sampling clock's falls lie on the UI grid than its rises."""
    keep = time_axis > skip
    rises = measure.crossings(time_axis[keep], clock[keep], vdd / 2, True)
    falls = measure.crossings(time_axis[keep], clock[keep], vdd / 2, False)
    return float(decks.wrap(decks.phase(falls, UI) - decks.phase(rises, UI)))


def skew_run(kind, header, netlist, vdd, folder, tail_ma):
    """The lane's phase run at code 0 in one mode: the sampling clock against the data eye's centre.

    Returns the sampling error, the data's crossing phase at the receive pad,
    the odd sampler's lateness and, on the long route, the transmit pad's edge.
    """
    start, vectors, source, _, cpu = decks.run_started(kind, "skew", header, netlist, vdd, 0,
                                                       decks.SKEW_RUN_UI * UI, folder, tail_ma=tail_ma)
    time_axis, waves = decks.waveform(source, vectors)
    data, clock, launch = decks.named_vectors(waves, decks.PHASE_VECTORS)
    shift = decks.start_shift(start)
    skip = decks.SKEW_SKIP_UI * UI + shift
    keep = time_axis > skip
    data_edges = numpy.concatenate([measure.crossings(time_axis[keep], data[keep], 0.0, rising)
                                    for rising in (True, False)])
    clock_edges = measure.crossings(time_axis[keep], clock[keep], vdd / 2, True)
    centre = decks.phase(data_edges, UI) + UI / 2
    found = {"error": decks.wrap(decks.phase(clock_edges, UI) - centre), "crossing": decks.phase(data_edges, UI),
             "odd": falling_lateness(time_axis, clock, vdd, skip), "cpu": cpu, "start": start}
    if kind == "long":
        found["pad_edge"] = decks.edge_time(time_axis, launch, skip, time_axis[-1])
    return found


def clock_pattern_centre(inputs, bits=64):
    """Middle between the zero crossings of a 0101 pattern, modulo one UI, on the model's time base."""
    victim, _ = superposition.responses(inputs)
    pattern = numpy.arange(bits) % 2
    launches = numpy.arange(bits) * inputs.ui
    times = numpy.arange(launches[bits // 2], launches[-1], inputs.step)
    wave = superposition.waveform(victim, pattern, launches, times)
    moments = numpy.concatenate([measure.crossings(times, wave, 0.0, rising) for rising in (True, False)])
    return float((decks.phase(moments, inputs.ui) + inputs.ui / 2) % inputs.ui)


# ---------------------------------------------------------------------------
# Model inputs
# ---------------------------------------------------------------------------
def model_inputs(edges, neighbours, thresholds_mv, sampler, delays, error, corner):
    """Inputs of one route, with the sampling clock placed by the phase run's error against the data.

    The phase run gives the sampling edge's distance from the middle of the
    0101 pattern's crossings at code 0; the model's own 0101 waveform gives
    that middle on the model's time base.
    """
    options = dict(step=STEP, ui=UI, victim=edges, neighbours=neighbours, offset_mv=tuple(thresholds_mv),
                   sensitivity_mv=sampler["sensitivity_mv"], deskew=delays, corner=corner)
    centre = clock_pattern_centre(Inputs(skew=0.0, **options))
    return Inputs(skew=centre + error, **options)


def noise_mv(corner):
    return NOISE_MV.get(corner, NOISE_WORST_MV)


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------
# Thresholds are the input at which a sampler turns, as measured. The
# training's PHY adds its offset to the input, so its offset is the
# threshold's negative. A trim code holds the magnitude in bits 5:0 and the
# sign in bit 6, and a high sign raises the threshold.
def trim_mv(trim, full_scale_mv):
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < 128:
        raise ModelBenchError(f"trim code {trim!r} is not a 7-bit code")
    return (1 if trim >> 6 else -1) * (trim & 63) * full_scale_mv / 63


def ideal_trim(threshold_mv, full_scale_mv):
    """Trim code nearest to nulling a threshold, within the DAC's range."""
    magnitude = min(63, int(round(abs(threshold_mv) * 63 / full_scale_mv)))
    return (64 if threshold_mv < 0 else 0) | magnitude


# ---------------------------------------------------------------------------
# Error maps for training
# ---------------------------------------------------------------------------
def slice_wires(sampler, seed=SEED):
    """Raw thresholds (mV) of all 16 samplers and skew (s) of every wire, wire 0 as measured."""
    generator = numpy.random.default_rng(seed)
    thresholds = list(sampler["offset_mv"]) + list(generator.normal(0.0, WIRE_OFFSET_SIGMA, 2 * (WIRES - 1)))
    skews = [0.0] + list(generator.uniform(0.0, WIRE_SKEW_SPAN, WIRES - 1))
    return [float(value) for value in thresholds], [float(value) for value in skews]


def margin_function(inputs, found):
    """Worst-case margin (V) against sampling time and threshold, folded onto the eye of found."""
    times = found["times"]
    top, bottom = found["worst"]["top"], found["worst"]["bottom"]
    centre = found["lowest"]["centre"]
    half = 0.5e-3 * inputs.sensitivity_mv

    def margin(instants, threshold):
        folded = centre + decks.wrap(numpy.asarray(instants, dtype=float) - centre, inputs.ui)
        if numpy.any(folded < times[0]) or numpy.any(folded > times[-1]):
            raise ModelBenchError("a sampling time falls outside the phases of the eye")
        levels_top = numpy.interp(folded, times, top)
        levels_bottom = numpy.interp(folded, times, bottom)
        return numpy.minimum(levels_top - threshold, threshold - levels_bottom) - half
    return margin


def sampling_times(inputs, odd_lateness, wire_skew=0.0, sampler=0):
    """Sampling time of every code for one sampler (0 even, 1 odd) of a wire."""
    return inputs.skew + inputs.deskew - inputs.deskew[0] + wire_skew + sampler * odd_lateness


def error_maps(inputs, odd_lateness, thresholds_mv, skews, full_scale_mv, idle_mv=IDLE_OFFSET_MV):
    """One 64-bit map per sampler 2w + s, bit c set where code c samples a shut eye.

    Each sampler is taken at its threshold after an ideal trim, moved by the
    idle offset either way. The eye is shut where the worst-case margin less
    half the sensitivity is not positive.
    """
    found = budget.eye(inputs)
    margin = margin_function(inputs, found)
    maps = []
    for index, threshold in enumerate(thresholds_mv):
        wire, parity = divmod(index, 2)
        residual = threshold + trim_mv(ideal_trim(threshold, full_scale_mv), full_scale_mv)
        moments = sampling_times(inputs, odd_lateness, skews[wire], parity)
        worst = numpy.minimum(margin(moments, 1e-3 * (residual + idle_mv)), margin(moments, 1e-3 * (residual - idle_mv)))
        maps.append(sum(1 << code for code in range(len(worst)) if worst[code] <= 0))
    return maps


def phy_figures(inputs, odd_lateness, sampler, corner, seed=SEED):
    thresholds, skews = slice_wires(sampler, seed)
    maps = error_maps(inputs, odd_lateness, thresholds, skews, sampler["full_scale_mv"])
    return {"error_maps": maps, "offset_mv": [-value for value in thresholds],
            "full_scale_mv": float(sampler["full_scale_mv"]), "sensitivity_mv": float(sampler["sensitivity_mv"]),
            "noise_mv": float(noise_mv(corner)), "seed": seed}, skews


def train(phy, folder):
    """The logic's training sequencer in Icarus on the PHY model's error-map mode."""
    try:
        import training
    except ImportError as error:
        raise ModelBenchError(f"the training bench cannot be loaded: {error}") from None
    try:
        return training.train(phy, folder)
    except Exception as error:
        raise ModelBenchError(f"training failed: {error}") from None


# ---------------------------------------------------------------------------
# One route
# ---------------------------------------------------------------------------
def allowances(duty, odd_lateness):
    if duty is None:
        transmit = ("Transmit duty-cycle error, budget figure", TRANSMIT_DUTY_UI)
    else:
        transmit = ("Transmit duty-cycle error, odd against even bits", abs(duty) / UI)
    return {transmit[0]: transmit[1],
            "Duty-cycle error of the sampling clocks, odd against even": abs(odd_lateness) / UI,
            "Sampler aperture": APERTURE_UI}


def route_model(kind, edges, crosstalk, sampler, line, phase, corner, folder, name=None):
    """Inputs, training and budgets of one route; the model's eye uses wire 0's trained trims.

    name labels the files written, the route's name by default.
    """
    name = name or kind
    folder.mkdir(parents=True, exist_ok=True)
    neighbours = {}
    if kind == "long":
        neighbours = {name: scaled(crosstalk["edges"][name], edges["swing"] / crosstalk["swings"][name])
                      for name in crosstalk["edges"]}
    raw = model_inputs(edges["edges"], neighbours, sampler["offset_mv"], sampler, line["delays"],
                       phase["error"], corner)
    phy, skews = phy_figures(raw, phase["odd"], sampler, corner)
    trained = train(phy, folder / "training")
    if len(trained.get("codes", [])) != WIRES:
        raise ModelBenchError(f"training returned {trained.get('codes')!r}, not {WIRES} codes")

    # wire 0 after its trims
    full_scale = sampler["full_scale_mv"]
    trims = (trained["trims_even"][0], trained["trims_odd"][0])
    residual = [threshold + trim_mv(trim, full_scale) for threshold, trim in zip(sampler["offset_mv"], trims)]
    inputs = model_inputs(edges["edges"], neighbours, residual, sampler, line["delays"], phase["error"], corner)
    result = budget.budgets(inputs, noise_mv(corner), JITTER_PS, IDLE_OFFSET_MV,
                            allowances(edges["duty"], phase["odd"]))

    # margin at the trained code, both samplers
    margin = margin_function(inputs, result["eye"])
    code = trained["codes"][0]
    at_code = min(float(margin(sampling_times(inputs, phase["odd"], 0.0, parity)[code], 1e-3 * (threshold + move)))
                  for parity, threshold in enumerate(residual) for move in (IDLE_OFFSET_MV, -IDLE_OFFSET_MV))

    save(folder / f"inputs_{name}.txt", inputs)
    (folder / f"budget_{name}.txt").write_text(budget.budget_text(result, corner))
    (folder / f"phy_{name}.txt").write_text(
        "".join(f"wire {wire} skew_ps {skews[wire] * 1e12:.1f} even_threshold_mv {-phy['offset_mv'][2 * wire]:+.2f}"
                f" odd_threshold_mv {-phy['offset_mv'][2 * wire + 1]:+.2f} even_map {phy['error_maps'][2 * wire]:016x}"
                f" odd_map {phy['error_maps'][2 * wire + 1]:016x} code {trained['codes'][wire]}\n"
                for wire in range(WIRES)))
    return {"inputs": inputs, "budget": result, "training": trained, "phy": phy, "code": code,
            "neighbour_swing": edges["swing"],
            "trims": trims, "residual_mv": residual, "margin_at_code": at_code, "duty": edges["duty"],
            "phase": phase}


# ---------------------------------------------------------------------------
# Whole characterisation
# ---------------------------------------------------------------------------
def case_name(kind, tail_ma):
    """Name of a route characterised in a mode: the route's own name in its own mode."""
    decks.mode_level(tail_ma)
    return kind if tail_ma == decks.ROUTE_MA[kind] else f"{kind}_{tail_ma}ma"


def route_cases(routes, starts=None):
    """Cases to characterise: each route in its own mode, and in the mode of starts[route] where given.

    A lane run that starts in another mode and switches to the route's own
    needs that mode's codes too.
    """
    cases = {kind: (kind, decks.ROUTE_MA[kind]) for kind in routes}
    for kind, tail_ma in (starts or {}).items():
        if kind in routes:
            cases[case_name(kind, tail_ma)] = (kind, tail_ma)
    return cases


def characterise(header, netlist, vdd, corner, folder, routes=ROUTES, starts=None, jobs=3):
    """Block runs at one corner, then the model and the training of each route in each mode it needs.

    At most jobs ngspice processes run at once. The routes' own modes come
    from decks.ROUTE_MA, and starts adds a route in another mode (see
    route_cases()). Returns the results of each case by name and of the
    shared blocks, with one sampler run for each tail current.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = route_cases(routes, starts)
    tails = sorted({tail_ma for _, tail_ma in cases.values()}, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        phases = {name: pool.submit(skew_run, kind, header, netlist, vdd, folder / name / "phase", tail_ma)
                  for name, (kind, tail_ma) in cases.items()}
        line = pool.submit(line_run, header, netlist, vdd, folder / "line")
        samplers = {tail_ma: pool.submit(sampler_run, header, netlist, vdd, folder / f"sampler_{tail_ma}ma", tail_ma)
                    for tail_ma in tails}
        crosstalk = pool.submit(crosstalk_run, header, netlist, vdd, folder / "crosstalk") if "long" in routes else None
        edges = {name: pool.submit(edge_run, kind, header, netlist, vdd, folder / name / "edges", tail_ma)
                 for name, (kind, tail_ma) in cases.items()}
        blocks = {"line": line.result(), "samplers": {tail_ma: future.result() for tail_ma, future in samplers.items()},
                  "crosstalk": crosstalk.result() if crosstalk else None}
        edges = {name: future.result() for name, future in edges.items()}
        phases = {name: future.result() for name, future in phases.items()}

    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(route_model, kind, edges[name], blocks["crosstalk"], blocks["samplers"][tail_ma],
                                     blocks["line"], phases[name], corner, folder / name, name)
                   for name, (kind, tail_ma) in cases.items()}
        results = {name: dict(future.result(), tail_ma=cases[name][1]) for name, future in futures.items()}

    # pyplot is not thread-safe, so the plots follow the threads
    for name, result in results.items():
        budget.plot_bathtub(result["budget"], folder / name / f"bathtub_{name}.png",
                            f"{cases[name][0]} route, {cases[name][1]} mA, {corner}, peak-distortion model from"
                            " block runs")
    spent = sum(item["cpu"] for item in (blocks["line"], *blocks["samplers"].values(), *edges.values(),
                                         *phases.values()))
    if blocks["crosstalk"]:
        spent += blocks["crosstalk"]["cpu"]
    return {"routes": results, "blocks": blocks, "edges": edges, "ngspice_cpu": spent}


# ---------------------------------------------------------------------------
# Lane side
# ---------------------------------------------------------------------------
def trained_codes(characterised, kind):
    """Deskew code and trim codes of wire 0 that the logic trained on the model of a route."""
    found = characterised["routes"][kind]
    return {"code": int(found["code"]), "trims_even": int(found["trims"][0]), "trims_odd": int(found["trims"][1])}


def pad_bits(time_axis, near, start, stop, ui=UI):
    """Bits and launches (s) of a pair from its near-end pad differential between start and stop.

    The launches lie on the grid of the pad's zero crossings, LEAD ahead of
    them, and each bit is the sign of the pad in the middle of its UI.
    """
    time_axis, near = measure.signal(time_axis, near, start, stop)
    inside = (time_axis >= start) & (time_axis <= stop)
    moments = numpy.concatenate([measure.crossings(time_axis[inside], near[inside], 0.0, rising)
                                 for rising in (True, False)])
    if moments.size < 2:
        raise ModelBenchError("the pad does not switch between start and stop")
    offset = decks.phase(moments, ui)
    first = offset + numpy.ceil((start - offset) / ui) * ui
    points = numpy.arange(first, stop - ui, ui)
    if points.size < 2:
        raise ModelBenchError("the window holds no whole bit")
    bits = (numpy.interp(points + ui / 2, time_axis, near) > 0).astype(int)
    return bits, points - LEAD


def lane_prediction(inputs, time_axis, near, neighbour_near, start, stop, eye_start, eye_stop,
                    neighbour_swing=None):
    """The model's eye of a lane run, from the bits and launches seen at the run's own near-end pads.

    near is the victim's near-end pad differential and neighbour_near maps each
    neighbour of inputs to its own. Bits are read from start to stop, which
    must open at least one edge record ahead of eye_start, where the eye
    window opens. With neighbour_swing, the near-end swing (V) that the
    inputs' crosstalk stands for, each neighbour's crosstalk is scaled to the
    swing its pad shows in the run.
    """
    record = (inputs.victim.rise.size - 1) * inputs.step
    if eye_start - start < record or eye_stop > stop:
        raise ModelBenchError("the bits read must cover the eye window and one record ahead of it")
    if set(neighbour_near) != set(inputs.neighbours):
        raise ModelBenchError(f"pads of neighbours {sorted(neighbour_near)} do not match the model's"
                              f" {sorted(inputs.neighbours)}")
    bits, launches = pad_bits(time_axis, near, start, stop, inputs.ui)
    neighbour_bits, neighbour_launch = {}, {}
    for name, wave in neighbour_near.items():
        neighbour_bits[name], neighbour_launch[name] = pad_bits(time_axis, wave, start, stop, inputs.ui)
    if neighbour_swing is not None:
        neighbours = {}
        for name, wave in neighbour_near.items():
            grid = neighbour_launch[name] + LEAD + inputs.ui / 2
            levels = numpy.interp(grid, time_axis, wave)
            ones = neighbour_bits[name] == 1
            swing = float(numpy.median(levels[ones]) - numpy.median(levels[~ones]))
            neighbours[name] = scaled(inputs.neighbours[name], swing / neighbour_swing)
        inputs = dataclasses.replace(inputs, neighbours=neighbours)
    return comparison.compare(inputs, bits, launches, neighbour_bits, neighbour_launch, eye_start, eye_stop)


def agreement(predicted, transistors):
    """Model height and width error (%) against the transistor eye of the same run."""
    return (comparison.disagreement_pct(predicted["eye"]["height"], transistors["height"]),
            comparison.disagreement_pct(predicted["eye"]["width"], transistors["width"]))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    args = decks.bench_args("build/model")
    header, netlist, vdd, corner = decks.corner_files(args)
    routes = args.route

    found = characterise(header, netlist, vdd, corner, args.out, routes, jobs=args.jobs)
    line = found["blocks"]["line"]
    steps = numpy.diff(line["delays"])

    # the samplers' figures at 8 mA keep their plain names
    for tail_ma, sampler in found["blocks"]["samplers"].items():
        mode = "" if tail_ma == decks.ROUTE_MA["long"] else f"_{tail_ma}ma"
        print(f"sampler_offset_even{mode}_mv = {sampler['offset_mv'][0]:.2f}")
        print(f"sampler_offset_odd{mode}_mv = {sampler['offset_mv'][1]:.2f}")
        print(f"sampler_sensitivity{mode}_mv = {sampler['sensitivity_mv']:.2f}")
        print(f"trim_full_scale{mode}_mv = {sampler['full_scale_mv']:.1f}")
    print(f"deskew_step_ps = {steps.max() * 1e12:.2f}")
    print(f"deskew_range_ps = {(line['delays'][-1] - line['delays'][0]) * 1e12:.1f}")
    for kind in routes:
        result = found["routes"][kind]
        figures, trained = result["budget"]["figures"], result["training"]
        print(f"tail_{kind}_ma = {result['tail_ma']}")
        print(f"swing_{kind}_mv = {result['budget']['eye']['swing'] * 1e3:.1f}")
        print(f"eye_height_{kind}_mv = {figures['eye_height_mv']:.1f}")
        print(f"eye_width_{kind}_ui = {figures['eye_width_ui']:.3f}")
        print(f"timing_margin_{kind}_ui = {figures['timing_margin_ui']:.3f}")
        print(f"odd_edges_{kind} = {0 if result['duty'] is None else 1}")
        if result["duty"] is not None:
            print(f"transmit_duty_{kind}_ps = {result['duty'] * 1e12:.2f}")
        print(f"sampling_error_{kind}_ps = {result['phase']['error'] * 1e12:.1f}")
        print(f"sampling_duty_{kind}_ps = {result['phase']['odd'] * 1e12:.2f}")
        print(f"trained_code_{kind} = {result['code']}")
        print(f"margin_at_code_{kind}_mv = {result['margin_at_code'] * 1e3:.1f}")
        print(f"training_word_clocks_{kind} = {trained['word_clocks']}")
        print(f"wires_trained_{kind} = {trained['wires_trained']}")
    if "long" in routes:
        result = found["routes"]["long"]
        figures, trained = result["budget"]["figures"], result["training"]
        crosstalk = [value for item, value, _ in result["budget"]["voltage"] if item.startswith("Crosstalk")]
        print(f"crosstalk_mv = {crosstalk[0]:.1f}")
        print(f"eye_height_mv = {figures['eye_height_mv']:.1f}")
        print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")
        print(f"timing_margin_ui = {figures['timing_margin_ui']:.3f}")
        print(f"training_word_clocks = {trained['word_clocks']}")
        print(f"wires_trained = {trained['wires_trained']}")
    print(f"cpu_line_s = {line['cpu']:.0f}")
    print(f"cpu_sampler_s = {sum(sampler['cpu'] for sampler in found['blocks']['samplers'].values()):.0f}")
    if found["blocks"]["crosstalk"]:
        print(f"cpu_crosstalk_s = {found['blocks']['crosstalk']['cpu']:.0f}")
    for kind in routes:
        print(f"cpu_phase_{kind}_s = {found['routes'][kind]['phase']['cpu']:.0f}")
        print(f"cpu_edges_{kind}_s = {found['edges'][kind]['cpu']:.0f}")
    print(f"noise_mv = {noise_mv(corner):g}")
    print(f"jitter_ps = {JITTER_PS:g}")
    print(f"ngspice_cpu_seconds = {found['ngspice_cpu']:.0f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.LaneError, ModelError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
