#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# edge.py    select bench pad edges and mode switch
# ---------------------------------------------------------------------------
"""Pad edges of one select bench run, read from the wrdata file of its deck.

Edges are the zero crossings of padp - padn. The steady levels are the medians
of the differential voltage over the longest run of ones and the longest run of
zeros, leaving out the first UI and the last half UI of each run. Every edge is
timed from its last crossing of the level it leaves (20 % or 80 %) before its
zero crossing to its first crossing of the level it reaches after it, inside
the bits on either side.

With --modes the 4 mA run's pad edges are measured as well, and the switch
time of each mode change: the time from the mode pin's 50 % crossing until the
select's ground current, averaged over whole clock periods, stays within 1 %
of its final value.
"""

import argparse
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import UI, MeasureError, align_prbs, arrays, crossings, mean, settle_time  # noqa: E402

PERIOD_BITS  = 127
PERIOD_EDGES = 64
GRID         = 1e-12       # resampling step for the level medians
BIT_SLACK    = 0.25        # run length may stray this far from whole UI

CLOCK_PERIOD = 2 * UI      # ground current averaged over whole clock periods
SETTLE_BAND  = 0.01        # within 1 % of the final current
QUIET        = 2e-9        # settled at least this long before the run ends
MODE_SWING   = 0.5         # least mode pin step (V) taken as a switch

PADS         = "select_pads.txt"
PADS_LOW     = "select_pads_4ma.txt"
SUPPLY       = "select_supply.txt"
SUPPLY_LOW   = "select_supply_4ma.txt"


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_columns(path, names):
    """Time and the named vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    header = ["time", *names]
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error
    if not lines or lines[0].split() != header:
        raise MeasureError(f"{path} does not start with the header {' '.join(header)}")
    try:
        rows = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not {len(header)} numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} does not hold rows of {len(header)} numbers")
    time = arrays(rows[:, 0], rows[:, 1])[0]
    return [time] + [arrays(time, rows[:, column])[1] for column in range(1, len(header))]


def read_pads(path):
    """Time, padp and padn from the pad file of one run."""
    return read_columns(path, ["v(padp)", "v(padn)"])


def read_supply(path):
    """Time, the select's ground current and the mode pin from the supply file of one run."""
    return read_columns(path, ["i(vselvss)", "v(mode)"])


# ---------------------------------------------------------------------------
# Period and levels
# ---------------------------------------------------------------------------
def period_edges(time, diff, start):
    """Zero crossings of the first whole PRBS7 period from start, their senses and every crossing."""
    rising = crossings(time, diff, 0.0, True)
    falling = crossings(time, diff, 0.0, False)
    moments = numpy.concatenate([rising, falling])
    senses = numpy.concatenate([numpy.ones(rising.size), -numpy.ones(falling.size)])
    order = numpy.argsort(moments)
    moments, senses = moments[order], senses[order]

    first = int(numpy.searchsorted(moments, start))
    last = first + PERIOD_EDGES
    if last >= moments.size:
        raise MeasureError(f"{moments.size - first} crossings after {start:g} s, fewer than a PRBS7 period and one")
    if abs(moments[last] - moments[first] - PERIOD_BITS * UI) > BIT_SLACK * UI:
        raise MeasureError("the period's crossings do not span 127 UI")

    # bits of the period, from the runs between crossings
    runs = numpy.diff(moments[first:last + 1]) / UI
    lengths = numpy.rint(runs).astype(int)
    if numpy.any(lengths < 1) or numpy.any(numpy.abs(runs - lengths) > BIT_SLACK):
        raise MeasureError("a run between crossings is not a whole number of UI")
    if lengths.sum() != PERIOD_BITS:
        raise MeasureError(f"the period's runs add up to {lengths.sum()} bits, not {PERIOD_BITS}")
    bits = numpy.repeat((senses[first:last] > 0).astype(int), lengths)
    agreement = align_prbs(bits)[2]
    if agreement < 1.0:
        raise MeasureError(f"the pads match PRBS7 in {agreement:.1%} of the period's bits")
    return moments, senses, first, last, lengths


def steady_levels(time, diff, moments, senses, first, last, lengths):
    """Median differential voltage over the longest run of ones and of zeros."""
    levels = {}
    for sense in (1, -1):
        runs = [index for index in range(first, last) if senses[index] == sense]
        longest = max(runs, key=lambda index: lengths[index - first])
        begin, end = moments[longest] + UI, moments[longest + 1] - UI / 2
        grid = numpy.arange(begin, end, GRID)
        if grid.size == 0:
            raise MeasureError("the longest run is too short for a steady level")
        levels[sense] = float(numpy.median(numpy.interp(grid, time, diff)))
    high, low = levels[1], levels[-1]
    if not high > 0 > low:
        raise MeasureError(f"steady levels {high:g} and {low:g} V do not lie either side of zero")
    return high, low


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def edge_time(time, diff, moment, sense, before, after, low20, high80):
    """20-80 % time (s) of the edge crossing zero at moment, between the crossings before and after it."""
    leave, reach = (low20, high80) if sense > 0 else (high80, low20)
    rising = sense > 0
    left = crossings(time, diff, leave, rising)
    left = left[(left > before) & (left <= moment)]
    right = crossings(time, diff, reach, rising)
    right = right[(right >= moment) & (right < after)]
    kind = "rising" if rising else "falling"
    if left.size == 0:
        raise MeasureError(f"the {kind} edge at {moment:g} s does not start beyond {leave:g} V")
    if right.size == 0:
        raise MeasureError(f"the {kind} edge at {moment:g} s never reaches {reach:g} V")
    return float(right[0] - left[-1])


def pad_edges(time, padp, padn, start):
    """Worst rising and falling 20-80 % times (s), edge count and steady swing (V) of one period."""
    time, diff = arrays(time, numpy.asarray(padp, dtype=float) - numpy.asarray(padn, dtype=float))
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the waveform")
    moments, senses, first, last, lengths = period_edges(time, diff, start)
    high, low = steady_levels(time, diff, moments, senses, first, last, lengths)
    low20 = low + 0.2 * (high - low)
    high80 = low + 0.8 * (high - low)

    rise, fall = [], []
    for index in range(first, last):
        before = moments[index - 1] if index > 0 else time[0]
        edge = edge_time(time, diff, moments[index], senses[index], before, moments[index + 1], low20, high80)
        (rise if senses[index] > 0 else fall).append(edge)
    if not rise or not fall:
        raise MeasureError("the period holds edges of one sense only")
    return {"rise": max(rise), "fall": max(fall), "edges": len(rise) + len(fall), "swing": high - low}


# ---------------------------------------------------------------------------
# Mode switch
# ---------------------------------------------------------------------------
def mode_switch(time, current, mode, falling):
    """Settling time (s) of the ground current after the mode pin's one edge, and the currents (A) around it.

    The mode pin must step once, falling (8 to 4 mA) or rising (4 to 8 mA)
    as asked, and the current must move the same way. before is the mean
    over the two clock periods ahead of the edge, after the last whole clock
    period of the run.
    """
    time, current = arrays(time, current)
    mode = arrays(time, mode)[1]
    kind = "fall" if falling else "rise"
    if not numpy.ptp(mode) >= MODE_SWING:
        raise MeasureError(f"the mode pin moves by {numpy.ptp(mode):g} V, not a switch")
    middle = (numpy.max(mode) + numpy.min(mode)) / 2
    edges = crossings(time, mode, middle, rising=not falling)
    if edges.size != 1 or crossings(time, mode, middle, rising=falling).size != 0:
        raise MeasureError(f"the mode pin does not {kind} exactly once")
    edge = float(edges[0])
    if edge - 2 * CLOCK_PERIOD < time[0]:
        raise MeasureError("the mode pin moves less than two clock periods after the run starts")

    before = mean(time, current, edge - 2 * CLOCK_PERIOD, edge)
    periods = int(numpy.floor((time[-1] - edge) / CLOCK_PERIOD + 1e-9))
    if periods < 2:
        raise MeasureError("the run ends less than two clock periods after the mode pin moves")
    stop = edge + periods * CLOCK_PERIOD
    after = mean(time, current, stop - CLOCK_PERIOD, stop)
    if (after < before) != falling:
        raise MeasureError(f"the ground current does not {kind} with the mode pin")
    settled = settle_time(time, current, edge, stop, CLOCK_PERIOD, SETTLE_BAND)
    if settled > time[-1] - QUIET:
        raise MeasureError(f"the ground current settles less than {QUIET * 1e9:g} ns before the run ends")
    return {"settle": settled - edge, "before": before, "after": after}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", type=pathlib.Path, help="wrdata file (default: select_pads.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True, help="time (s) from which the period is taken")
    parser.add_argument("--modes", action="store_true",
                        help=f"also the 4 mA run and both mode switches ({PADS_LOW}, {SUPPLY}, {SUPPLY_LOW} "
                             "beside the pad file)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no --file and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / PADS
    folder = pathlib.Path(path).parent
    try:
        runs = [("", pad_edges(*read_pads(path), args.start))]
        if args.modes:
            runs.append(("_4ma", pad_edges(*read_pads(folder / PADS_LOW), args.start)))
            to_low = mode_switch(*read_supply(folder / SUPPLY), falling=True)
            to_high = mode_switch(*read_supply(folder / SUPPLY_LOW), falling=False)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for suffix, found in runs:
        print(f"edge{suffix}_ps = {max(found['rise'], found['fall']) * 1e12:.2f}")
        print(f"edge_rise{suffix}_ps = {found['rise'] * 1e12:.2f}")
        print(f"edge_fall{suffix}_ps = {found['fall'] * 1e12:.2f}")
        print(f"edges{suffix} = {found['edges']}")
        print(f"pad_swing{suffix}_mvppd = {found['swing'] * 1e3:.1f}")
    if args.modes:
        print(f"switch_to_4ma_ns = {to_low['settle'] * 1e9:.2f}")
        print(f"switch_to_8ma_ns = {to_high['settle'] * 1e9:.2f}")
        print(f"current_8ma_ma = {to_low['before'] * 1e3:.3f}")
        print(f"current_4ma_ma = {to_low['after'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
