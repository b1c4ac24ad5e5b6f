#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py    transistor lane through both routes at one corner
# ---------------------------------------------------------------------------
"""Runs the lane at one corner and prints its figures as `name = value`.

Under signoff the corner comes from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST. Standalone, `--corner tt` takes build/corners/tt.spice and
the blocks listed in signoff/lane.toml, a block's extracted netlist where it
names one, and `--schematic` every block's schematic.
"""

import concurrent.futures
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lane_decks as decks  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import replay  # noqa: E402
from lane_decks import LaneError, pwl_pair  # noqa: E402

UI         = decks.UI
WORD_CLOCK = decks.WORD_CLOCK
ROUTES     = decks.ROUTES

# ---------------------------------------------------------------------------
# Run lengths, in UI
# ---------------------------------------------------------------------------
# From the transient operating point the clocks run from the first edge, and
# the first half reaches a whole receive word within about 80 UI. The receive
# logic then needs CHECK_SPAN from the end of its reset to the run's end for
# 254 bits compared: its FIFO starts, the checker locks on two words and
# counts each word two word clocks after comparing it, and the last words
# are still inside when the run ends. Replays of three earlier runs through
# this logic reached 256 bits once 122 to 132 ns followed the end of reset,
# depending on the word clock's phase. A run starts its halves at LAUNCH_FROM at
# the earliest.
CHECK_SPAN  = 140e-9
RUN_UI      = 584
RESET_UI    = 32           # the receive logic leaves reset here, after the settling it measures
EYE_SKIP_UI = 48           # eye and energy window opens this long after the first half
MODEL_TAIL  = 4 * UI       # end of the model's eye window before the run's end
SHARED      = {"clock"}    # supply groups shared by the slice's eight wires

# ---------------------------------------------------------------------------
# Mode change
# ---------------------------------------------------------------------------
# A route named in SWITCH_FROM starts in that mode with the codes trained for
# it and switches to its own mode and codes SWITCH_UI after the first half,
# while its first bits cross the pads. The receive logic stays in reset for
# SWITCH_SETTLE_UI more, which must cover the transmit pads' settling, so
# every bit compared and the eye and energy windows lie after the switch.
SWITCH_FROM      = {"short": 8}
SWITCH_UI        = 56
SWITCH_SETTLE_UI = 16      # also the model's record ahead of the eye window, whose bits it reads from a UI earlier
SWITCH_RUN_UI    = SWITCH_UI + SWITCH_SETTLE_UI + int(round(CHECK_SPAN / UI))

# The pads' common-mode drop follows the tail current, so its ratio across
# the switch shows that the mode pin acted: the ratio of the two modes'
# tails within RATIO_BAND of itself. The drop settles in spans of MODE_SPAN,
# each judged by its median.
RATIO_BAND = 0.2
MODE_SPAN  = 4 * UI

# Neighbour drive at the corner, from the select's operating point and pad
# edge and a fit of the bench source's edge through the long route
DRIVE_RUN_UI  = 16
DRIVE_SKIP_UI = 4
DRIVE_CK_EDGE = 40e-12     # bench edge at the clock pre-driver input, 0 to 100 %
TRIAL_EDGES   = (10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 75e-12, 90e-12)
SELECT_POINT  = ["v(sp)", "v(sn)", "v(fp)", "v(fn)", "i(vmsel)", "i(vmfar)"]

# Settling is judged on the clock group's supply current, averaged per word
# clock. The first nanosecond after the operating point draws about 15 % less,
# while the dividers start to toggle.
SETTLE_SPAN      = WORD_CLOCK
SETTLE_TOLERANCE = 0.02


# ---------------------------------------------------------------------------
# Neighbour drive at the corner
# ---------------------------------------------------------------------------
def select_deck(header, netlist, vdd, folder, tail_ma=None):
    """Bias, pre-drivers and select sending 1010 from the clock path into the long route.

    The data inputs hold d0 = 1 and d1 = 0 and a bench clock toggles the clock
    pre-driver, so the pads change at every clock edge as in the slice. The
    operating point holds one side fully on. tail_ma sets the mode pin, the
    long route's mode where it is not given.
    """
    tail_ma = decks.ROUTE_MA["long"] if tail_ma is None else tail_ma
    stop = DRIVE_RUN_UI * UI
    high = 2 * UI - DRIVE_CK_EDGE
    idle = " ".join(f"{wire}{side}" for wire in ("a", "b") for side in ("ip", "in", "op", "on"))
    lines = [
        "* foyer-span select drive",
        f".include {header}",
        f".include {netlist}",
        f".include {decks.ROOT / 'channel' / 'pads.spice'}",
        f".include {decks.ROOT / 'channel' / 'long.spice'}",
        f".include {decks.STDCELLS}",
        "",
        "* supply, reference and bias, the select on ib7 as in the wire",
        f"vdd vdd 0 {vdd}",
        *decks.supply_lines(("logic",), vdd),
        "vsslogic vss_logic 0 0",
        "iref vdd iref 100u",
        decks.BIAS.format(supply="vdd"),
        *[f"xsink{i} ib{i} ib{i} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35" for i in (*range(4), *range(8, 16))],
        "",
        "* full-swing inputs of the pre-drivers",
        f"vd0 d0 0 {vdd}",
        "vd0b d0b 0 0",
        "vd1 d1 0 0",
        f"vd1b d1b 0 {vdd}",
        f"vck ck 0 pulse(0 {vdd} {UI} {DRIVE_CK_EDGE} {DRIVE_CK_EDGE} {high} {4 * UI})",
        f"vckb ckb 0 pulse({vdd} 0 {UI} {DRIVE_CK_EDGE} {DRIVE_CK_EDGE} {high} {4 * UI})",
        "",
        "* mode pin",
        *decks.mode_lines(tail_ma, vdd),
        "",
        "* pre-drivers, gate pull-ups and select",
        "xpd0 d0 d0b vdd g0p g0n ib4 vdd 0 tx_predrv",
        "xpd1 d1 d1b vdd g1p g1n ib5 vdd 0 tx_predrv",
        "xpdc ck ckb vdd gcp gcn ib6 vdd 0 tx_predrv",
        "xterm g0p g0n g1p g1n gcp gcn vdd 0 tx_gate_term",
        "vmsel vdd vsel 0",
        "xsel g0p g0n g1p g1n gcp gcn sp sn ib7 mode vsel 0 tx_select",
        "",
        "* long route into the receiver's termination, neighbour lines terminated",
        "xpadn sp sn pad_cap",
        f"xchan sp sn fp fn {idle} chan_long",
        "xpadf fp fn pad_cap",
        "vmfar vdd vfar 0",
        "xfar fp fn vfar 0 rx_term",
        *[f"r{wire}{side} {wire}{side} vdd {decks.SOURCE_OHMS}" for wire in ("a", "b") for side in ("ip", "in", "op", "on")],
    ]
    vectors = ["v(sp)-v(sn)"]
    lines += decks.control(vectors, folder, ["op", "print " + " ".join(SELECT_POINT), f"tran 1p {stop:.4e} 0 2p"])
    return decks.write_deck(lines, folder, "select.sp"), vectors


def select_drive(vdd, values):
    """Tail current, source and termination resistances and open-circuit swing of the select.

    values holds the operating point of select_deck(): the near (sp, sn) and
    far (fp, fn) pad voltages and the currents into the select's own pull-ups
    and into the receiver's termination, which between them carry the tail.
    The open-circuit swing is the source resistance times the difference of
    the two sides' drain currents.
    """
    near_p, near_n, far_p, far_n = (values[f"v({node})"] for node in ("sp", "sn", "fp", "fn"))
    source_current, load_current = values["i(vmsel)"], values["i(vmfar)"]
    if source_current <= 0 or load_current <= 0:
        raise LaneError(f"the select draws {source_current * 1e3:.3f} mA through its pull-ups and "
                        f"{load_current * 1e3:.3f} mA through the far termination")
    source = (2 * vdd - near_p - near_n) / source_current
    load = (2 * vdd - far_p - far_n) / load_current
    drain_p = (vdd - near_p) / source + (vdd - far_p) / load
    drain_n = (vdd - near_n) / source + (vdd - far_n) / load
    if min(source, load) <= 0:
        raise LaneError(f"resistances of {source:.1f} and {load:.1f} ohm from the operating point")
    return {"tail": source_current + load_current, "source": source, "load": load,
            "swing": source * abs(drain_p - drain_n)}


def trial_deck(drive, vdd, edges, folder):
    """Bench neighbour pairs sending 1010 through the long route, one route per trial edge."""
    bits = [index % 2 for index in range(DRIVE_RUN_UI + 2)]
    lines = [
        "* foyer-span neighbour edge trial",
        f".include {decks.ROOT / 'channel' / 'pads.spice'}",
        f".include {decks.ROOT / 'channel' / 'long.spice'}",
        f"vdd vdd 0 {vdd}",
    ]
    vectors = []
    for index, edge in enumerate(edges):
        name = f"t{index}"
        wave_p, wave_n = pwl_pair(bits, vdd, drive["swing"], edge, 0.0)
        lines += [
            f"b{name}p {name}sp 0 {wave_p}",
            f"b{name}n {name}sn 0 {wave_n}",
            f"r{name}sp {name}sp {name}ip {drive['source']:.3f}",
            f"r{name}sn {name}sn {name}in {drive['source']:.3f}",
            f"x{name}pi {name}ip {name}in pad_cap",
            f"x{name}ch {name}vip {name}vin {name}vop {name}von {name}ip {name}in {name}op {name}on "
            + " ".join(f"{name}b{side}" for side in ("ip", "in", "op", "on")) + " chan_long",
            f"x{name}po {name}op {name}on pad_cap",
            f"r{name}tp {name}op vdd {drive['load']:.3f}",
            f"r{name}tn {name}on vdd {drive['load']:.3f}",
            *[f"r{name}{wire}{side} {name}{wire}{side} vdd {drive['source' if side[0] == 'i' else 'load']:.3f}"
              for wire in ("v", "b") for side in ("ip", "in", "op", "on")],
        ]
        vectors += [f"v({name}ip)-v({name}in)", f"v({name}op)-v({name}on)"]
    lines += decks.control(vectors, folder, [f"tran 1p {DRIVE_RUN_UI * UI:.4e} 0 2p"])
    return decks.write_deck(lines, folder, "trial.sp"), vectors


def trial_edges(drive, vdd, edges, folder):
    """Transmit-pad edge and far-pad delay of bench neighbours at each source edge.

    The delay runs from a bit boundary of the source to the far pad's
    crossing, modulo a UI.
    """
    path, vectors = trial_deck(drive, vdd, edges, folder)
    _, cpu = decks.run(path)
    time_axis, waves = decks.waveform(path.parent, vectors)
    start, stop = DRIVE_SKIP_UI * UI, time_axis[-1]
    pads, delays = [], []
    for index, edge in enumerate(edges):
        near, far = decks.named_vectors(waves, [f"v(t{index}ip)-v(t{index}in)", f"v(t{index}op)-v(t{index}on)"])
        pads.append(decks.edge_time(time_axis, near, start, stop))
        keep = time_axis > start
        crossings = numpy.concatenate([measure.crossings(time_axis[keep], far[keep], 0.0, rising)
                                       for rising in (True, False)])
        delays.append(decks.phase(crossings, UI))
    return numpy.array(pads), numpy.array(delays), cpu


def match_edge(target, edges, pads):
    """Source edge whose pad edge equals target, by interpolation over trial edges."""
    edges, pads = numpy.asarray(edges, dtype=float), numpy.asarray(pads, dtype=float)
    if edges.shape != pads.shape or len(edges) < 2 or not numpy.all(numpy.isfinite(pads)):
        raise LaneError("trial edges and pad edges must be equal lists of two or more finite values")
    if numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(pads) <= 0):
        raise LaneError("the pad edge does not grow with the source edge")
    if not pads[0] <= target <= pads[-1]:
        raise LaneError(f"a {target * 1e12:.1f} ps pad edge lies outside the trials' "
                        f"{pads[0] * 1e12:.1f} to {pads[-1] * 1e12:.1f} ps")
    return float(numpy.interp(target, pads, edges))


def neighbour_drive(header, netlist, vdd, folder, crossing, pad_edge=None):
    """Swing, edge, resistances and start of the neighbour sources at this corner.

    crossing is the victim's crossing phase at the receive pad, modulo a UI,
    from the phase run. The neighbours start so that their own receive-pad
    crossings fall on it, as the slice's wires are all launched by ck2g.
    pad_edge is the victim's 20-80 % edge at its transmit pad in the phase
    run; without it the select deck's edge, from a bench clock at the clock
    pre-driver, is matched instead.
    """
    path, vectors = select_deck(header, netlist, vdd, folder)
    log, cpu = decks.run(path)
    drive = select_drive(vdd, decks.printed(log, SELECT_POINT))
    time_axis, waves = decks.waveform(path.parent, vectors)
    (select,) = decks.named_vectors(waves, ["v(sp)-v(sn)"])
    drive["bench_edge"] = decks.edge_time(time_axis, select, DRIVE_SKIP_UI * UI, time_axis[-1])
    drive["select_edge"] = drive["bench_edge"] if pad_edge is None else pad_edge

    pads, _, trial_cpu = trial_edges(drive, vdd, TRIAL_EDGES, folder / "trial")
    drive["edge"] = match_edge(drive["select_edge"], TRIAL_EDGES, pads)
    (pad,), (delay,), check_cpu = trial_edges(drive, vdd, [drive["edge"]], folder / "check")
    drive.update(pad_edge=pad, delay=delay, start=(crossing - delay) % UI, cpu=cpu + trial_cpu + check_cpu)
    return drive


def neighbour_phase(time, victim, neighbours, start, stop):
    """Neighbours' crossing phase against the victim's, the one furthest from it, in seconds."""
    def crossing_phase(wave):
        wave_time, wave = measure.signal(time, wave, start, stop)
        keep = (wave_time >= start) & (wave_time <= stop)
        return decks.phase(numpy.concatenate([measure.crossings(wave_time[keep], wave[keep], 0.0, rising)
                                              for rising in (True, False)]), UI)

    if not len(neighbours):
        raise LaneError("no neighbour waveforms to take a phase from")
    reference = crossing_phase(victim)
    offsets = [decks.wrap(crossing_phase(wave) - reference) for wave in neighbours]
    return max(offsets, key=abs)


# ---------------------------------------------------------------------------
# Lane run
# ---------------------------------------------------------------------------
def replay_events(time_axis, columns, vdd, reset_end, words):
    """Reset, the common 250 and 125 MHz clocks and the wire's received words for the receive logic."""
    events = [(1e-12, "reset", 1), (reset_end, "reset", 0)]
    for name in ("ck250", "ck125"):
        for rising in (True, False):
            events += [(moment, name, int(rising))
                       for moment in measure.crossings(time_axis, columns[name], vdd / 2, rising)]
    for moment, word in zip(words["edges"], words["words"]):
        events += [(moment - 1e-12, "data", word), (moment, "wck250", 1)]
    events += [(moment, "wck250", 0) for moment in measure.crossings(time_axis, columns["wck250"], vdd / 2, False)]
    order = {"reset": 0, "data": 1, "ck250": 2, "ck125": 2, "wck250": 2}
    return sorted(events, key=lambda event: (round(event[0] * 1e12), order[event[1]]))


def model_eye(found, time_axis, waves, kind, first, window, end):
    """The model's eye of this run, from the bits and launches at the run's own near-end pads.

    The model's waveform ends a launch lead and a bit before the run does, so
    its eye window closes MODEL_TAIL before the end instead of one UI.
    """
    (near,) = decks.named_vectors(waves, ["v(dtp)-v(dtn)"])
    neighbours, swing = {}, None
    if kind == "long":
        pads = decks.named_vectors(waves, [f"v(nd{side}ip)-v(nd{side}in)" for side in model_bench.NEIGHBOURS])
        neighbours, swing = dict(zip(model_bench.NEIGHBOURS, pads)), found["neighbour_swing"]
    return model_bench.lane_prediction(found["inputs"], time_axis, near, neighbours, first, end, window,
                                       end - MODEL_TAIL, neighbour_swing=swing)


def trained_choice(characterised, kind):
    """The route's phase run and the deskew and trim codes that the logic trained on the model, in its own mode.

    A route that starts in another mode (SWITCH_FROM) also gets that mode's
    codes as 'from', and the CPU seconds of both phase runs.
    """
    found = characterised["routes"][kind]
    codes = model_bench.trained_codes(characterised, kind)
    chosen = dict(found["phase"], code=codes["code"], trims=(codes["trims_even"], codes["trims_odd"]),
                  tail_ma=decks.ROUTE_MA[kind])
    if kind in SWITCH_FROM:
        name = model_bench.case_name(kind, SWITCH_FROM[kind])
        if name not in characterised["routes"]:
            raise LaneError(f"the {kind} route starts at {SWITCH_FROM[kind]} mA, but the model has no {name} case")
        codes = model_bench.trained_codes(characterised, name)
        chosen["from"] = {"code": codes["code"], "trims": (codes["trims_even"], codes["trims_odd"]),
                          "tail_ma": SWITCH_FROM[kind]}
        chosen["cpu"] += characterised["routes"][name]["phase"]["cpu"]
    delays = characterised["blocks"]["line"]["delays"]
    chosen["step"] = (delays[-1] - delays[0]) / (len(delays) - 1)
    return chosen


def run_settings(chosen, first):
    """Codes, mode and switch of a lane deck whose first half leaves at first, for lane_decks.deck().

    A route with a 'from' set starts in that mode with its codes and switches
    to its own SWITCH_UI after first.
    """
    own = {"code": chosen["code"], "trims": chosen["trims"], "tail_ma": chosen["tail_ma"]}
    if "from" not in chosen:
        return dict(own, switch=None)
    return dict(chosen["from"], switch=dict(own, time=first + SWITCH_UI * UI))


def common_drop(time_axis, common, vdd, start, stop):
    """Drop (V) of the pads' common mode below vdd over [start, stop], the median of the sum of both pads.

    The median passes over the select's dips at the bit boundaries and
    gives the level between them.
    """
    drop = vdd - measure.median(time_axis, common, start, stop) / 2
    if not drop > 0:
        raise LaneError(f"the transmit pads sit {-drop * 1e3:.1f} mV above vdd, so no tail current flows")
    return drop


def tail_ratio_band(from_ma, to_ma):
    """Lowest and highest ratio of the pads' common-mode drop across a switch between two modes."""
    for tail_ma in (from_ma, to_ma):
        decks.mode_level(tail_ma)
    if from_ma == to_ma:
        raise LaneError(f"a switch from {from_ma} mA to {to_ma} mA does not change the mode")
    expected = to_ma / from_ma
    return expected * (1 - RATIO_BAND), expected * (1 + RATIO_BAND)


def mode_change(time_axis, common, vdd, moment, reset_end, end, from_ma, to_ma):
    """Settling, common-mode drops and tail ratio of a run whose select switches from one mode to another at moment.

    common is the sum of both transmit pads. The drop before is that of the
    last word clock ahead of moment, and the drop after that from reset_end to
    end. Settling is the first MODE_SPAN from moment on from which every
    span's drop lies within SETTLE_TOLERANCE of the last one's, and it must
    come before reset_end. A ratio outside tail_ratio_band() fails.
    """
    lowest, highest = tail_ratio_band(from_ma, to_ma)
    before = common_drop(time_axis, common, vdd, moment - WORD_CLOCK, moment)
    after = common_drop(time_axis, common, vdd, reset_end, end)
    drop = vdd - numpy.asarray(common, dtype=float) / 2
    settle = measure.settle_time(time_axis, drop, moment, end, MODE_SPAN, SETTLE_TOLERANCE, measure.median)
    if settle > reset_end:
        raise LaneError(f"the transmit pads settle {(settle - moment) * 1e9:.1f} ns after the mode change,"
                        f" after the receive logic leaves reset")
    ratio = after / before
    if not lowest <= ratio <= highest:
        raise LaneError(f"the pads' common-mode drop goes from {before * 1e3:.1f} to {after * 1e3:.1f} mV across"
                        f" the mode change, a ratio of {ratio:.3f} outside {lowest:.2f} to {highest:.2f}, so the"
                        f" select's tail did not go from {from_ma} to {to_ma} mA")
    return {"settle": settle - moment, "before": before, "after": after, "ratio": ratio}


def serial_halves(count):
    """The first count halves of PRBS7 from the serialiser, its zeros before reset passes left out.

    The eye window must hold PRBS7 only.
    """
    halves = replay.tx_halves(count + 8)
    while halves and halves[0] == 0:
        halves.pop(0)
    if len(halves) < count:
        raise LaneError(f"the serialiser gave {len(halves)} halves after its reset, not {count}")
    return halves[:count]


def lane_run(kind, header, netlist, vdd, folder, characterised):
    folder.mkdir(parents=True, exist_ok=True)
    chosen = trained_choice(characterised, kind)

    extra = {}
    if kind == "long":
        extra["neighbours"] = neighbour_drive(header, netlist, vdd, folder / "drive", chosen["crossing"],
                                              chosen["pad_edge"])

    switched = "from" in chosen
    run_ui = SWITCH_RUN_UI if switched else RUN_UI

    # The probe carries the switch too, SWITCH_UI after its own zero and so
    # past its stop, which keeps it the run's deck up to that stop.
    def attempt(first):
        if first is None:
            stop, halves, first, where = decks.PROBE_STOP, [], 0.0, folder / "probe"
        else:
            stop, where = first + run_ui * UI, folder / "lane"
            halves = serial_halves(int(numpy.ceil((stop - first) / WORD_CLOCK)) + 1)
        settings = run_settings(chosen, first)
        start, vectors, source, _, cpu = decks.run_started(kind, "lane", header, netlist, vdd, settings["code"], stop,
                                                           where, halves=halves, first=first, trims=settings["trims"],
                                                           tail_ma=settings["tail_ma"], switch=settings["switch"],
                                                           **extra)
        time_axis, waves = decks.waveform(source, vectors)
        columns = dict(zip(decks.LANE_COLUMNS, decks.named_vectors(waves, decks.LANE_COLUMNS.values())))
        return {"time": time_axis, "ck250": columns["ck250"], "d0": columns["d0"], "cpu": cpu, "start": start,
                "shift": decks.start_shift(start), "columns": columns, "waves": waves}

    timed = decks.launched(attempt, vdd)
    time_axis, columns, waves, shift = timed["time"], timed["columns"], timed["waves"], timed["shift"]
    bits = decks.named_vectors(waves, [f"v(q{bit})" for bit in range(16)])
    first = timed["first"] + shift
    end = time_axis[-1]

    reset_end = RESET_UI * UI + shift
    bits_from, window = first, first + EYE_SKIP_UI * UI
    changed = None
    if not switched:
        settle = measure.settle_time(time_axis, -columns["clock"], time_axis[0], end, SETTLE_SPAN, SETTLE_TOLERANCE)
        if settle > reset_end:
            raise LaneError(f"the clock path settles at {settle * 1e9:.1f} ns, after reset ends")
    else:
        # The forwarded clock's select draws from the clock group, so that
        # group settles once from the start and once more after the switch.
        moment = first + SWITCH_UI * UI
        reset_end = window = moment + SWITCH_SETTLE_UI * UI
        bits_from = moment - UI
        settle = measure.settle_time(time_axis, -columns["clock"], time_axis[0], moment, SETTLE_SPAN,
                                     SETTLE_TOLERANCE)
        if settle > RESET_UI * UI + shift:
            raise LaneError(f"the clock path settles at {settle * 1e9:.1f} ns, later than"
                            f" {RESET_UI * UI * 1e9:.0f} ns after the start")
        (common,) = decks.named_vectors(waves, [decks.COMMON_MODE])
        changed = dict(mode_change(time_axis, common, vdd, moment, reset_end, end, chosen["from"]["tail_ma"],
                                   chosen["tail_ma"]), moment=moment - shift)
        clock = measure.settle_time(time_axis, -columns["clock"], moment, end, SETTLE_SPAN, SETTLE_TOLERANCE)
        if clock > reset_end:
            raise LaneError(f"the clock path settles {(clock - moment) * 1e9:.1f} ns after the mode change,"
                            f" after the receive logic leaves reset")
        changed["clock_settle"] = clock - moment

    words = measure.sample_words(time_axis, bits, columns["wck250"], vdd / 2, reset_end, end)
    checked = replay.rx_check(replay_events(time_axis, columns, vdd, reset_end, words), folder / "replay")

    eye = measure.eye(time_axis, columns["data"], window, end - UI)
    sampling = measure.crossings(time_axis, columns["dck"], vdd / 2, True)
    residual = decks.wrap(decks.phase(sampling[sampling > window] - window, UI) - eye["phase"])
    currents = {group: -measure.mean(time_axis, columns[group], window, end) for group in ("txd", "rxd", "clock")}
    energy = measure.energy_per_bit(currents, vdd, SHARED)
    predicted = model_eye(characterised["routes"][kind], time_axis, waves, kind, bits_from, window, end)
    result = {"chosen": chosen, "checked": checked, "eye": eye, "energy": energy, "currents": currents,
              "predicted": predicted, "changed": changed,
              "cpu": timed["cpu"] + chosen["cpu"], "start": timed["start"], "settle": settle - shift,
              "reset": reset_end - shift,
              "setup": words["setup"], "hold": words["hold"], "launch_margin": timed["margin"],
              "residual": residual}
    if kind == "long":
        drive = extra["neighbours"]
        far = decks.named_vectors(waves, decks.FAR_VECTORS)
        drive["phase"] = neighbour_phase(time_axis, columns["data"], far, window, end)
        result.update(neighbours=drive, cpu=result["cpu"] + drive["cpu"])
    return result


# ---------------------------------------------------------------------------
# Eye plot
# ---------------------------------------------------------------------------
def extracted_cells(netlist_text):
    """Cells that the netlist carries as extracted layouts, by their header comments."""
    return sorted(set(re.findall(r"^\* (\S+), extracted by ", netlist_text, re.MULTILINE)))


def transistor_label(netlist_text):
    cells = extracted_cells(netlist_text)
    return f"transistors, {', '.join(cells)} extracted" if cells else "schematic transistors"


def plot_eye(eye, path, title, model=None, label="schematic transistors"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [(label, eye)] + ([("peak-distortion model, same bits", model)] if model else [])
    figure_, axes = pyplot.subplots(1, len(panels), figsize=(5 * len(panels), 3.6), dpi=100, sharey=True,
                                    squeeze=False)
    for axis, (name, found) in zip(axes[0], panels):
        offsets = found["offsets"] * 1e12
        for row in found["folded"]:
            axis.plot(offsets, row * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
        axis.set_xlabel("time in UI (ps)")
        axis.set_title(f"{name}: {found['height'] * 1e3:.0f} mVppd, {found['width']:.2f} UI", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("differential input (mV)")
    figure_.suptitle(title, fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    args = decks.bench_args("build/lane")
    header, netlist, vdd, corner = decks.corner_files(args)
    routes = args.route

    # the model is characterised and trained at this corner first, and its codes set the lane
    characterised = model_bench.characterise(header, netlist, vdd, corner, args.out / "model", routes, SWITCH_FROM,
                                             args.jobs)
    with concurrent.futures.ThreadPoolExecutor(len(routes)) as pool:
        futures = {kind: pool.submit(lane_run, kind, header, netlist, vdd, args.out / kind, characterised)
                   for kind in routes}
        results = {kind: future.result() for kind, future in futures.items()}
    label = transistor_label(netlist.read_text())

    for kind, result in results.items():
        checked, eye, chosen = result["checked"], result["eye"], result["chosen"]
        if not checked["locked"]:
            raise LaneError(f"the checker never locked on the {kind} route")
        print(f"start_{kind} = {0 if result['start'] == 'optran' else 1}")
        print(f"tail_{kind}_ma = {chosen['tail_ma']}")
        if result["changed"]:
            changed, before = result["changed"], chosen["from"]
            print(f"switch_{kind}_ns = {changed['moment'] * 1e9:.2f}")
            print(f"switch_from_{kind}_ma = {before['tail_ma']}")
            print(f"deskew_code_from_{kind} = {before['code']}")
            print(f"trims_from_{kind} = {before['trims'][0]} {before['trims'][1]}")
            print(f"mode_settle_{kind}_ns = {changed['settle'] * 1e9:.2f}")
            print(f"mode_clock_settle_{kind}_ns = {changed['clock_settle'] * 1e9:.2f}")
            print(f"common_drop_from_{kind}_mv = {changed['before'] * 1e3:.1f}")
            print(f"common_drop_{kind}_mv = {changed['after'] * 1e3:.1f}")
            print(f"tail_ratio_{kind} = {changed['ratio']:.3f}")
        print(f"settle_{kind}_ns = {result['settle'] * 1e9:.2f}")
        print(f"reset_{kind}_ns = {result['reset'] * 1e9:.2f}")
        print(f"deskew_code_{kind} = {chosen['code']}")
        print(f"deskew_step_{kind}_ps = {chosen['step'] * 1e12:.2f}")
        print(f"deskew_residual_{kind}_ps = {result['residual'] * 1e12:.1f}")
        print(f"launch_margin_{kind}_ps = {result['launch_margin'] * 1e12:.0f}")
        print(f"word_setup_{kind}_ps = {result['setup'] * 1e12:.0f}")
        print(f"word_hold_{kind}_ps = {result['hold'] * 1e12:.0f}")
        print(f"errors_{kind} = {checked['errors']}")
        print(f"bits_{kind} = {checked['bits']}")
        print(f"fifo_flags_{kind} = {checked['overflow'] + checked['underflow']}")
        print(f"eye_height_{kind}_mv = {eye['height'] * 1e3:.1f}")
        print(f"eye_width_{kind}_ui = {eye['width']:.3f}")
        print(f"eye_bits_{kind} = {eye['bits']}")
        print(f"energy_{kind}_pj = {result['energy'] * 1e12:.2f}")
        for group, current in result["currents"].items():
            print(f"current_{group}_{kind}_ma = {current * 1e3:.2f}")
        if "neighbours" in result:
            drive = result["neighbours"]
            print(f"select_tail_{kind}_ma = {drive['tail'] * 1e3:.2f}")
            print(f"neighbour_swing_{kind}_mv = {drive['swing'] * 1e3:.1f}")
            print(f"neighbour_source_{kind}_ohm = {drive['source']:.1f}")
            print(f"neighbour_load_{kind}_ohm = {drive['load']:.1f}")
            print(f"select_pad_edge_{kind}_ps = {drive['select_edge'] * 1e12:.1f}")
            print(f"select_bench_edge_{kind}_ps = {drive['bench_edge'] * 1e12:.1f}")
            print(f"neighbour_edge_{kind}_ps = {drive['edge'] * 1e12:.1f}")
            print(f"neighbour_pad_edge_{kind}_ps = {drive['pad_edge'] * 1e12:.1f}")
            print(f"neighbour_phase_{kind}_ps = {drive['phase'] * 1e12:.1f}")
        model_height, model_width = model_bench.agreement(result["predicted"], eye)
        result["agreement"] = (model_height, model_width)
        print(f"trims_{kind} = {chosen['trims'][0]} {chosen['trims'][1]}")
        print(f"model_eye_height_{kind}_mv = {result['predicted']['eye']['height'] * 1e3:.1f}")
        print(f"model_eye_width_{kind}_ui = {result['predicted']['eye']['width']:.3f}")
        print(f"model_height_error_{kind}_pct = {model_height:.1f}")
        print(f"model_width_error_{kind}_pct = {model_width:.1f}")
        print(f"cpu_seconds_{kind} = {result['cpu']:.0f}")
        mode = f"{chosen['tail_ma']} mA" + (f" after a switch from {chosen['from']['tail_ma']} mA"
                                            if result["changed"] else "")
        plot_eye(eye, args.out / f"eye_{kind}.png",
                 f"{kind} route, {mode}, {corner}, {eye['bits']} bits", result["predicted"]["eye"], label)
    print(f"errors = {sum(result['checked']['errors'] for result in results.values())}")
    print(f"bits = {min(result['checked']['bits'] for result in results.values())}")
    if "long" in results:
        print(f"eye_height_mv = {results['long']['eye']['height'] * 1e3:.1f}")
        print(f"eye_width_ui = {results['long']['eye']['width']:.3f}")
        print(f"energy_long_pj = {results['long']['energy'] * 1e12:.2f}")
    if "short" in results:
        print(f"energy_short_pj = {results['short']['energy'] * 1e12:.2f}")
    print(f"model_height_error_pct = {max(result['agreement'][0] for result in results.values()):.1f}")
    print(f"model_width_error_pct = {max(result['agreement'][1] for result in results.values()):.1f}")
    print(f"model_cpu_seconds = {characterised['ngspice_cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, model_bench.ModelError, measure.MeasureError, replay.ReplayError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
