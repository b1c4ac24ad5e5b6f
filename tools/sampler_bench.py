#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sampler_bench.py    sampler decisions, delay, offset and trim figures
# ---------------------------------------------------------------------------
"""Usage: tools/sampler_bench.py dynamic|trim|mismatch --corner tt [--seed 1 2]

Runs bench/blocks/sampler.sp or bench/blocks/sampler_trim.sp through
tools/sim.py and prints the figures read from the sampler's decisions.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT   = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 500e-12

# Input window before each clock edge, away from the data edges and the
# kickback of the edge itself.
WINDOW_START = 75e-12
WINDOW_STOP  = 10e-12

# First clock edges skipped while the bench settles.
SETTLE_EDGES = 2


class FigureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FigureError(f"{path}: no simulator output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise FigureError(f"{path}: fewer than three data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise FigureError(f"{path}: repeated vector name")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise FigureError(f"{path}: garbled data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FigureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise FigureError(f"vector {name} missing from simulator output")
    return table[name]


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def checked(time, value):
    time  = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise FigureError("time and value must be equal one-dimensional arrays of three points or more")
    if np.any(np.diff(time) <= 0):
        raise FigureError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge=None):
    """Times where value crosses level, rising, falling or (edge None) both."""
    if edge not in (None, "rise", "fall"):
        raise FigureError(f"edge must be 'rise', 'fall' or None, not {edge!r}")
    time, value = checked(time, value)
    above = value >= level
    rising  = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    mask = rising if edge == "rise" else falling if edge == "fall" else rising | falling
    index = np.nonzero(mask)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:.4g} to {stop:.4g} s outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def inputs_at(time, differential, edges):
    """Input differential before each clock edge."""
    return np.array([window_mean(time, differential, edge - WINDOW_START, edge - WINDOW_STOP)
                     for edge in edges])


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------
def held_decisions(time, q, edges, level):
    """Decision of each clock edge, the level of q at the following edge.

    Returns the decisions (True for one), the delay from each edge to the
    first crossing of q before the next edge (nan where q did not move) and
    the number of crossings in that cycle. The last edge has no following
    edge and is left out.
    """
    time, q = checked(time, q)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise FigureError("fewer than two clock edges")
    if edges[-1] > time[-1]:
        raise FigureError("clock edge after the end of the waveform")
    moves = crossings(time, q, level)
    decisions, delays, counts = [], [], []
    for edge, following in zip(edges[:-1], edges[1:]):
        inside = moves[(moves > edge) & (moves <= following)]
        decisions.append(bool(np.interp(following, time, q) > level))
        delays.append(inside[0] - edge if inside.size else np.nan)
        counts.append(inside.size)
    return np.array(decisions), np.array(delays), np.array(counts)


def threshold(levels, decisions):
    """Input at which decisions turn from zero to one, by counting zeros.

    The samples are sorted by input. With n zeros the threshold lies between
    the n-th and the n+1-th input, so a decision that chatters near the
    threshold moves the figure by its share only.
    """
    levels    = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size < 2:
        raise FigureError("levels and decisions must be equal arrays of two or more")
    order  = np.argsort(levels, kind="stable")
    levels = levels[order]
    decisions = decisions[order]
    zeros  = int(np.count_nonzero(~decisions))
    if zeros == 0 or zeros == levels.size:
        raise FigureError("threshold outside the swept input range")
    if np.count_nonzero(decisions[:zeros]) >= np.count_nonzero(decisions[zeros:]):
        raise FigureError("decisions do not rise with the input")
    return 0.5 * (levels[zeros - 1] + levels[zeros])


def triangle_threshold(levels, decisions):
    """Offset and hysteresis from a ramp that rises and then falls.

    The two halves are split at the largest input. Returns the mean of the
    rising and falling thresholds and their difference (rising less falling).
    """
    levels    = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape:
        raise FigureError("levels and decisions differ in length")
    turn = int(np.argmax(levels))
    if turn < 2 or turn > levels.size - 3:
        raise FigureError("ramp does not rise and then fall")
    rising  = threshold(levels[:turn + 1], decisions[:turn + 1])
    falling = threshold(levels[turn:], decisions[turn:])
    return 0.5 * (rising + falling), rising - falling


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def supply_current(time, current, start, stop):
    """Mean supply current over [start, stop], positive into the block."""
    return window_mean(time, current, start, stop)


def trim_figures(offsets):
    """Full scale of each sign and the step from offsets keyed by signed code."""
    for code in (-63, 0, 63):
        if code not in offsets:
            raise FigureError(f"offset of code {code:+d} missing")
    positive = offsets[63] - offsets[0]
    negative = offsets[0] - offsets[-63]
    if positive <= 0 or negative <= 0:
        raise FigureError("trim moves the offset the wrong way")
    return {
        "trim_full_scale_pos_mv": positive * 1e3,
        "trim_full_scale_neg_mv": negative * 1e3,
        "lsb_mv":                 (positive + negative) / 126 * 1e3,
    }


def sampler_decisions(table, clock, q, vdd):
    """Decisions of one sampler against the sign of its input at each edge."""
    time  = column(table, "time")
    edges = crossings(time, column(table, clock), vdd / 2, "rise")[SETTLE_EDGES:]
    differential = column(table, "v(padp)") - column(table, "v(padn)")
    expected = inputs_at(time, differential, edges[:-1]) > 0
    decisions, delays, counts = held_decisions(time, column(table, q), edges, vdd / 2)
    return {
        "edges":    edges,
        "errors":   int(np.count_nonzero(decisions != expected)),
        "glitches": int(np.count_nonzero(counts > 1)),
        "delays":   delays,
    }


def trial_offsets(table, trials, vdd):
    """Offset and hysteresis of each trial of the trim bench, keyed by trial."""
    time  = column(table, "time")
    edges = crossings(time, column(table, "v(ck)"), vdd / 2, "rise")[SETTLE_EDGES:]
    result = {}
    for trial in trials:
        differential = column(table, f"v(x{trial}.padp)") - column(table, f"v(x{trial}.padn)")
        levels = inputs_at(time, differential, edges[:-1])
        decisions, _, _ = held_decisions(time, column(table, f"v(q{trial})"), edges, vdd / 2)
        result[trial] = triangle_threshold(levels, decisions)
    return result


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(deck, corner, run, params=()):
    command = [sys.executable, str(ROOT / "tools/sim.py"), str(ROOT / deck), "--corner", corner, "--run", str(run)]
    for name, value in params:
        command += ["--param", f"{name}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FigureError(f"simulation of {deck} at {corner} failed, see {run / 'ngspice.log'}")


def mismatch_header(corner, seed):
    """Copy of the corner header with the kit's mismatch on and a fixed seed."""
    source = ROOT / "build/corners" / f"{corner}.spice"
    if not source.exists():
        raise FigureError(f"{source}: no corner header, run make corners first")
    name = f"{corner}_mm{seed}"
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", source.read_text())
    if ".param MC_MM_SWITCH=1" not in text:
        raise FigureError(f"{source}: no MC_MM_SWITCH line to switch")
    (ROOT / "build/corners" / f"{name}.spice").write_text(text + f".option seed={seed}\n")
    return name


AMPLITUDES = ("225m", "20m", "10m", "5m", "3m", "2m", "1m")


def dynamic(corner, run):
    print(f"sampler.sp at {corner}, 1001 pattern at 4 Gb/s, two samplers")
    print(f"{'input':>8} {'sampler':>8} {'decisions':>9} {'errors':>6} {'glitches':>8} "
          f"{'delay min':>9} {'delay max':>9} {'current':>8}")
    passing = []
    for amplitude in AMPLITUDES:
        folder = run / f"a{amplitude}"
        simulate("bench/blocks/sampler.sp", corner, folder, [("amplitude", amplitude)])
        table = read_table(folder / "sampler.txt")
        vdd = float(np.median(column(table, "v(vdd)")))
        good = True
        for name, clock, q, supply in (("even", "v(ck)", "v(qe)", "i(veven)"), ("odd", "v(ckb)", "v(qo)", "i(vodd)")):
            result = sampler_decisions(table, clock, q, vdd)
            edges  = result["edges"]
            current = supply_current(column(table, "time"), column(table, supply), edges[0], edges[-1])
            delays = result["delays"]
            moved  = delays[np.isfinite(delays)]
            if moved.size == 0:
                raise FigureError(f"{name} sampler never changed its output")
            good &= result["errors"] == 0 and result["glitches"] == 0 and moved.max() < PERIOD / 2
            print(f"{amplitude + 'V':>8} {name:>8} {len(delays):9d} {result['errors']:6d} {result['glitches']:8d} "
                  f"{moved.min() * 1e12:7.1f}ps {moved.max() * 1e12:7.1f}ps {current * 1e3:6.3f}mA")
        if good:
            passing.append(float(amplitude.rstrip("m")))
    if not passing:
        raise FigureError("no amplitude decided correctly")
    smallest = min(float(amplitude.rstrip("m")) for amplitude in AMPLITUDES)
    note = " (smallest tried)" if min(passing) == smallest else ""
    print(f"sensitivity_mvppd {min(passing):g}{note}")


def trim(corner, run):
    codes = {"range": (-63, -32, -31, 0, 31, 32, 63), "step": (-3, -2, -1, 0, 1, 2, 3)}
    sweeps = {"range": ("160m", "160n"), "step": ("12m", "120n")}
    offsets = {}
    print(f"sampler_trim.sp at {corner}")
    print(f"{'code':>5} {'offset':>9} {'hysteresis':>10} {'run':>6}")
    for mode in ("range", "step"):
        folder = run / mode
        span, sweep = sweeps[mode]
        params = [(f"code{trial}", code) for trial, code in enumerate(codes[mode], start=1)]
        simulate("bench/blocks/sampler_trim.sp", corner, folder, params + [("span", span), ("sweep", sweep)])
        table = read_table(folder / "sampler_trim.txt")
        vdd = float(np.median(column(table, "v(vdd)")))
        for trial, (offset, hysteresis) in trial_offsets(table, range(1, 8), vdd).items():
            code = codes[mode][trial - 1]
            print(f"{code:+5d} {offset * 1e3:7.2f}mV {hysteresis * 1e3:8.2f}mV {mode:>6}")
            offsets.setdefault(code, {})[mode] = offset
    for name, value in trim_figures({code: runs.get("range", runs.get("step")) for code, runs in offsets.items()}).items():
        print(f"{name} {value:.2f}")
    steps = [offsets[code]["step"] - offsets[code - 1]["step"] for code in (-2, -1, 0, 1, 2, 3)]
    print("steps_mv " + " ".join(f"{step * 1e3:.2f}" for step in steps))


def mismatch(corner, run, seeds):
    print(f"sampler_trim.sp at {corner} with mismatch, code 0, seven samplers a seed")
    worst, missed = 0.0, 0
    for seed in seeds:
        folder = run / f"seed{seed}"
        params = [(f"code{trial}", 0) for trial in range(1, 8)]
        simulate("bench/blocks/sampler_trim.sp", mismatch_header(corner, seed), folder,
                 params + [("span", "60m"), ("sweep", "120n")])
        table = read_table(folder / "sampler_trim.txt")
        vdd = float(np.median(column(table, "v(vdd)")))
        fields = []
        for trial in range(1, 8):
            try:
                offset, _ = trial_offsets(table, [trial], vdd)[trial]
            except FigureError:
                fields.append("outside")
                missed += 1
                continue
            fields.append(f"{offset * 1e3:+6.2f}")
            worst = max(worst, abs(offset))
        print(f"seed {seed:3d} raw_offset_mv " + " ".join(fields))
    if missed:
        raise FigureError(f"{missed} offsets outside the swept input range")
    print(f"raw_offset_max_mv {worst * 1e3:.2f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="sampler_bench.py")
    parser.add_argument("bench", choices=("dynamic", "trim", "mismatch"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--run", type=pathlib.Path)
    args = parser.parse_args(argv)
    run = args.run or ROOT / "build/run" / f"sampler_{args.bench}_{args.corner}"
    if args.bench == "dynamic":
        dynamic(args.corner, run)
    elif args.bench == "trim":
        trim(args.corner, run)
    else:
        mismatch(args.corner, run, args.seed)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        sys.exit(f"sampler_bench.py: {error}")
