#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py    transistor lane through both routes at one corner
# ---------------------------------------------------------------------------
"""Runs the lane at one corner and prints its figures as `name = value`.

Under signoff the corner comes from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST. Standalone, `--corner tt` takes build/corners/tt.spice and
the blocks listed in signoff/lane.toml.
"""

import argparse
import concurrent.futures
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

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 250e-12
ROUTES = ("short", "long")
LEVELS = ["tx_tree16", "rx_tree16", "tx_clock", "tx_wire", "tx_fwdclk", "rx_clock", "rx_wire"]

# ---------------------------------------------------------------------------
# Run lengths, in UI
# ---------------------------------------------------------------------------
SETTLE_UI    = 100         # bias and the clock converters' AC coupling settle before reset ends
LATENCY_UI   = 400         # reset to first checked bit, bound above the logic's pipeline
CHECKED_BITS = 254         # two PRBS7 periods, so each sampler sees every bit
WORD_UI      = 32
SKEW_RUN_UI  = 100         # clock-like pattern for the deskew measurement
SKEW_SKIP_UI = 64
EYE_SKIP_UI  = 120         # start of the eye window after reset

# ---------------------------------------------------------------------------
# Bench drivers
# ---------------------------------------------------------------------------
SOURCE_OHMS  = 50
CLOCK_SWING  = 0.4         # bench clock, per side, below vdd
CLOCK_EDGE   = 30e-12
DRIVER_SWING = 0.4         # open-circuit drop of a select side: 8 mA into its 50 ohm back-termination
DRIVER_EDGE  = 40e-12
SHARED       = {"clock"}   # supply groups shared by the slice's eight wires

# d_cosim bridges; adc_bridge adds up to one time step of jitter
BRIDGE_DELAY = "10p"
STDCELLS     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RAMP         = "1n"         # supply ramp from zero
MAX_STEP     = "10p"        # larger steps gained nothing, the error control binds

# Other wires of the slice, as gate loads on the shared clock nets
OTHER_WIRES = 7
WIRE_OHMS   = 75           # about 300 um of 0.5 um met2 across the slice
WIRE_FARADS = 60e-15
SHARED_TX   = ["ck2g", "ck2gb", "ck1g", "ck1gb", "ck500", "ck500b", "ck250", "ck250b"]


# The kit bins a device of nf fingers by its finger width only in this mode.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class LaneError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner and blocks
# ---------------------------------------------------------------------------
def corner_files(args):
    """Model header, block netlist, supply voltage and corner name of this run."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    header = ROOT / "build/corners" / f"{args.corner}.spice"
    if not header.exists():
        raise LaneError(f"{header} is missing: run make corners")
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    netlist = args.out / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / cell["schematic"]).read_text() for cell in config["cell"]))
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
    return header, netlist, vdd, args.corner


# ---------------------------------------------------------------------------
# Bench sources
# ---------------------------------------------------------------------------
def pwl_pair(bits, vdd, swing, edge, start):
    """Open-circuit side voltages of a select sending bits from start."""
    high, low = vdd, vdd - swing
    level = bits[0]
    positive, negative = [(0.0, high if level else low)], [(0.0, low if level else high)]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        moment = start + index * UI
        positive += [(moment, high if level else low), (moment + edge, high if bit else low)]
        negative += [(moment, low if level else high), (moment + edge, low if bit else high)]
        level = bit
    text = lambda points: " ".join(f"{moment:.5e} {volts:.4f}" for moment, volts in points)
    return text(positive), text(negative)


def neighbour_drivers(prefix, seeds, vdd, bits, start):
    """Neighbour pairs a and b of a long route, driven like a select, loaded like a receiver."""
    lines = []
    for side, seed in zip("ab", seeds):
        sequence = measure.prbs7(state=seed, length=bits)
        wave_p, wave_n = pwl_pair(sequence, vdd, DRIVER_SWING, DRIVER_EDGE, start)
        name = f"{prefix}{side}"
        lines += [
            f"v{name}p {name}sp 0 pwl({wave_p})",
            f"v{name}n {name}sn 0 pwl({wave_n})",
            f"r{name}sp {name}sp {name}ip {SOURCE_OHMS}",
            f"r{name}sn {name}sn {name}in {SOURCE_OHMS}",
            f"x{name}pi {name}ip {name}in pad_cap",
            f"x{name}po {name}op {name}on pad_cap",
            f"r{name}tp {name}op vbench {SOURCE_OHMS}",
            f"r{name}tn {name}on vbench {SOURCE_OHMS}",
        ]
    return lines


def route(kind, name, near, far, prefix):
    if kind == "short":
        return [f"x{name} {near} {far} chan_short"]
    pairs = " ".join(f"{prefix}{side}ip {prefix}{side}in {prefix}{side}op {prefix}{side}on" for side in "ab")
    return [f"x{name} {near} {far} {pairs} chan_long"]


# ---------------------------------------------------------------------------
# Logic in d_cosim
# ---------------------------------------------------------------------------
def logic(vdd, reset_end):
    """Transmit and receive logic in one Icarus instance, with the kit's cells driving the tree."""
    threshold = vdd / 2
    high_first = range(15, -1, -1)
    lines = [
        f".include {ROOT / 'build/rtl/lane_logic.spice'}",
        f".include {STDCELLS}",
        f".model tologic adc_bridge in_low={threshold} in_high={threshold} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={threshold} input_load=1f "
        "t_rise=100p t_fall=100p",
        f"vreset reset 0 pwl(0 0 0.5n 0 0.53n {vdd} {reset_end:.4e} {vdd} {reset_end + 30e-12:.4e} 0)",
        "",
        "* ivlng maps the first node of a vector to its highest bit",
        "aclocks [ck250 ck125 reset wck250] [ck250_d ck125_d reset_d wck250_d] tologic",
        "areceived [" + " ".join(f"q{i}" for i in high_first) + "] ["
        + " ".join(f"q{i}_d" for i in high_first) + "] tologic",
        "alogic [ck250_d ck125_d reset_d wck250_d " + " ".join(f"q{i}_d" for i in high_first) + "]",
        "+ [" + " ".join(f"d{i}_d" for i in high_first) + " locked_d errored_d overflow_d underflow_d enough_d] lane_logic",
        "asent [" + " ".join(f"d{i}_d" for i in high_first) + "] ["
        + " ".join(f"d{i}_a" for i in high_first) + "] toanalog",
        "astatus [locked_d errored_d overflow_d underflow_d enough_d] [locked errored_a overflow underflow enough] toanalog",
        "",
        "* the kit's cells drive the tree",
    ]
    lines += [f"xdrv{i} d{i}_a vss_logic vss_logic vlogic vlogic d{i} sky130_fd_sc_hd__buf_2" for i in range(16)]
    return lines


def bench_loads(netlist, folder):
    """Write the slice's other wires, the deskew line's own load and a spare bias sink."""
    text = netlist.read_text() + "".join((ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS)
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
    path = folder / "loads.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def static_pattern(vdd, code_bits):
    """Clock-like 1010 tree inputs, and a second deskew line driven by one bench edge."""
    edge_at = 4e-9
    return [f"rtie{i} d{i} {'vtxd' if i % 2 else '0'} 1" for i in range(16)] + [
        f"vstep stepp 0 pwl(0 0 {edge_at:.3e} 0 {edge_at + CLOCK_EDGE:.3e} {vdd})",
        f"vstepb stepn 0 pwl(0 {vdd} {edge_at:.3e} {vdd} {edge_at + CLOCK_EDGE:.3e} 0)",
        f"rstepp stepp mck {SOURCE_OHMS}",
        f"rstepn stepn mckb {SOURCE_OHMS}",
        "xmline mck mckb " + " ".join(code_bits) + " mout moutb vrxd 0 rx_deskew",
        "xmload mout moutb vrxd 0 deskew_load",
        "* the output crosses mid-supply while the supplies ramp, so the search starts at the edge",
        f".meas tran line_delay trig v(mck) val={vdd / 2} rise=1 targ v(mout) val={vdd / 2} td={edge_at:.3e} cross=1",
    ]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(kind, mode, header, netlist, vdd, code, stop, reset_end, folder):
    """One ngspice deck: mode 'lane' runs the logic, mode 'skew' a clock-like pattern."""
    code_bits = [f"{'vrxd' if (code >> bit) & 1 else '0'}" for bit in range(6)]
    trims = "0 0 0 0 0 0 0"
    half = 250e-12 - CLOCK_EDGE
    lines = [
        f"* foyer-span lane, {kind} route, {mode}",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / level}.spice" for level in LEVELS],
        f".include {ROOT / 'channel' / 'pads.spice'}",
        f".include {ROOT / 'channel' / (kind + '.spice')}",
        f".include {bench_loads(netlist, folder)}",
        "",
        "* supply groups, ramped from zero so the run needs no operating point",
        *[f"v{name} v{name} 0 pwl(0 0 {RAMP} {vdd})" for name in ("txd", "rxd", "clk", "bench", "logic")],
        "vsslogic vss_logic 0 0",
        "",
        "* reference current and bench clock",
        "iref vclk iref 100u",
        "* two half-wave sources in series, so the operating point sits at the common mode",
        f"vckcm ckcm 0 {vdd - CLOCK_SWING / 2}",
        f"vckhi ckhi ckcm pulse(0 {CLOCK_SWING / 2} 0 {CLOCK_EDGE} {CLOCK_EDGE} {half} 500p)",
        f"vcklo cksp ckhi pulse(0 {-CLOCK_SWING / 2} 250p {CLOCK_EDGE} {CLOCK_EDGE} {half} 500p)",
        f"ecken cksn ckcm ckcm cksp 1",
        f"rckp cksp ckinp {SOURCE_OHMS}",
        f"rckn cksn ckinn {SOURCE_OHMS}",
        "* the divider starts from an imbalance, as from noise at power-up",
        ".ic " + " ".join(f"v(xtxc.xdiv.{node})={vdd - 0.25 + (0.01 if node[-1] == 'p' else -0.01):.3f}"
                          for node in ("q1p", "q1n", "q2p", "q2n")),
        "",
        "* bias",
        "xbias iref " + " ".join(f"ib{i}" for i in range(16)) + " vclk 0 bias",
        "xspare ib15 0 bias_sink",
        "",
        "* transmit",
        "xtxc ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b ib0 ib1 ib2 ib3 vclk 0 tx_clock",
        "xtxw " + " ".join(f"d{i}" for i in range(16)) + " ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b"
        " dtp dtn ib4 ib5 ib6 ib7 vtxd vtxd vtxd 0 tx_wire",
        "xtxf ck2g ck2gb ctp ctn ib8 ib9 ib10 ib11 vclk vclk vclk 0 tx_fwdclk",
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
        "xrxw drp drn rck rckb " + " ".join(code_bits) + f" {trims} {trims} "
        + " ".join(f"q{i}" for i in range(16)) + " wck250 ib13 ib14 vrxd 0 rx_wire",
    ]
    bits = int(stop / UI) + 2
    if kind == "long":
        lines += ["", "* neighbour pairs with their own PRBS7 seeds"]
        lines += neighbour_drivers("nd", (0x15, 0x2A), vdd, bits, reset_end)
        lines += neighbour_drivers("nc", (0x33, 0x4C), vdd, bits, reset_end)
    lines += [""] + (logic(vdd, reset_end) if mode == "lane" else static_pattern(vdd, code_bits))

    window = (reset_end + EYE_SKIP_UI * UI) if mode == "lane" else SKEW_SKIP_UI * UI
    vectors = ["v(drp)-v(drn)", "v(xrxw.dck)", "i(vtxd)", "i(vrxd)", "i(vclk)"]
    vectors += ["v(overflow)", "v(underflow)"] if mode == "lane" else ["v(mck)", "v(mout)"]
    saved = " ".join(sorted({part for vector in vectors for part in re.findall(r"[vi]\([\w.]+\)", vector)}))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}" + (" v(enough)" if mode == "lane" else ""),
        *([f"stop when v(enough) > {vdd / 2}"] if mode == "lane" else []),
        "* KLU halves the time of a step here. The operating point is skipped because",
        "* it failed at random between routes and modes after thousands of iterations.",
        "option klu",
        f"tran 2p {stop:.4e} 0 {MAX_STEP} uic",
        f"wrdata {folder}/wave.txt " + " ".join(vectors),
        "* removing the circuit ends the Icarus run, which prints the checker's line",
        "remcirc",
        ".endc",
        ".end",
    ]
    path = folder / f"{kind}_{mode}.sp"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return path, window


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(path):
    """Run one deck in its folder; return its log and CPU seconds, failing on any ngspice error."""
    log_path = path.parent / (path.stem + ".log")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    if process.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log):
        raise LaneError(f"ngspice failed on {path}; see {log_path}")
    return log, usage.ru_utime + usage.ru_stime


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise LaneError(f"the log has no {name}")
    return float(found[-1])


def waveform(folder, count):
    """Time axis and count vectors written by wrdata, each as its own column pair."""
    data = numpy.loadtxt(folder / "wave.txt", ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 100:
        raise LaneError(f"{folder}/wave.txt has shape {data.shape}, not {count} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase(moments, period):
    """Circular mean of moments modulo period, in seconds."""
    if len(moments) == 0:
        raise LaneError("no crossings to take a phase from")
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(moments) / period)))
    return (angle / (2 * numpy.pi) * period) % period


def wrap(value, period=UI):
    return (value + period / 2) % period - period / 2


def skew(kind, header, netlist, vdd, folder, code):
    """Sampling clock against the data eye's centre, and the line's own delay, at one code.

    The lane's deskew line runs from the forwarded clock, so its phase is known
    only modulo a UI. A second line of the same code, driven by one bench edge
    and loaded like the first, gives the absolute delay that unwraps it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    stop = SKEW_RUN_UI * UI
    path, window = deck(kind, "skew", header, netlist, vdd, code, stop, 0.0, folder)
    log, _ = run(path)
    time_axis, (data, clock, *_) = waveform(folder, 7)
    keep = time_axis > window
    data_edges = numpy.concatenate([crossings(time_axis[keep], data[keep], 0.0, rising)
                                    for rising in (True, False)])
    clock_edges = crossings(time_axis[keep], clock[keep], vdd / 2, True)
    centre = phase(data_edges, UI) + UI / 2
    return wrap(phase(clock_edges, UI) - centre), figure(log, "line_delay")


def choose_code(kind, header, netlist, vdd, folder):
    """Deskew code that puts the sampling edges at the eye's centre, from short runs."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda code: skew(kind, header, netlist, vdd, folder / f"code{code}", code), (0, 63))
    (error_low, delay_low), (_, delay_high) = low, high
    step = (delay_high - delay_low) / 63
    if step <= 0:
        raise LaneError(f"deskew delay does not grow with code ({step * 1e12:.2f} ps per step)")
    errors = [abs(wrap(error_low + code * step)) for code in range(64)]
    close = [code for code, error in enumerate(errors) if error <= min(errors) + step]
    code = min(close, key=lambda code: (abs(code - 31.5), code))

    error, _ = skew(kind, header, netlist, vdd, folder / f"code{code}", code)
    code = int(numpy.clip(code - round(error / step), 0, 63))
    return code, step


def lane_run(kind, header, netlist, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    code, step = choose_code(kind, header, netlist, vdd, folder)
    reset_end = SETTLE_UI * UI
    stop = reset_end + (LATENCY_UI + CHECKED_BITS + WORD_UI) * UI
    # the run stops early once the checker has compared enough bits
    path, window = deck(kind, "lane", header, netlist, vdd, code, stop, reset_end, folder)
    log, cpu = run(path)
    checked = measure.checker(log)
    time_axis, (data, _, txd, rxd, clock, overflow, underflow) = waveform(folder, 7)
    end = time_axis[-1]
    eye = measure.eye(time_axis, data, window, end - UI)
    flags = int(overflow[-1] > vdd / 2) + int(underflow[-1] > vdd / 2)
    energy_from = reset_end + 64 * UI
    currents = {group: -measure.mean(time_axis, current, energy_from, end)
                for group, current in (("txd", txd), ("rxd", rxd), ("clock", clock))}
    energy = measure.energy_per_bit(currents, vdd, SHARED)
    return {"code": code, "step": step, "checked": checked, "eye": eye, "energy": energy,
            "currents": currents, "cpu": cpu, "flags": flags}


# ---------------------------------------------------------------------------
# Eye plot
# ---------------------------------------------------------------------------
def plot_eye(eye, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    offsets = eye["offsets"] * 1e12
    for row in eye["folded"]:
        axes.plot(offsets, row * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.set_xlabel("time in UI (ps)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/lane/tt")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        args.out = pathlib.Path(os.environ["SIGNOFF_DIR"])
    args.out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd, corner = corner_files(args)

    with concurrent.futures.ThreadPoolExecutor(len(ROUTES)) as pool:
        futures = {kind: pool.submit(lane_run, kind, header, netlist, vdd, args.out / kind) for kind in ROUTES}
        results = {kind: future.result() for kind, future in futures.items()}

    for kind, result in results.items():
        checked, eye = result["checked"], result["eye"]
        if not checked["locked"]:
            raise LaneError(f"the checker never locked on the {kind} route")
        print(f"deskew_code_{kind} = {result['code']}")
        print(f"deskew_step_{kind}_ps = {result['step'] * 1e12:.2f}")
        print(f"errors_{kind} = {checked['errors']}")
        print(f"bits_{kind} = {checked['bits']}")
        print(f"eye_height_{kind}_mv = {eye['height'] * 1e3:.1f}")
        print(f"eye_width_{kind}_ui = {eye['width']:.3f}")
        print(f"eye_bits_{kind} = {eye['bits']}")
        print(f"fifo_flags_{kind} = {result['flags']}")
        print(f"cpu_seconds_{kind} = {result['cpu']:.0f}")
        plot_eye(eye, args.out / f"eye_{kind}.png",
                 f"{kind} route, {corner}, schematic transistors, {eye['bits']} bits")
    print(f"errors = {sum(result['checked']['errors'] for result in results.values())}")
    print(f"bits = {min(result['checked']['bits'] for result in results.values())}")
    print(f"eye_height_mv = {results['long']['eye']['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {results['long']['eye']['width']:.3f}")
    print(f"energy_long_pj = {results['long']['energy'] * 1e12:.2f}")
    print(f"energy_short_pj = {results['short']['energy'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
