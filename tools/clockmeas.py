#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clockmeas.py    edge delays and duty cycle of clock waveforms
# ---------------------------------------------------------------------------
"""Edge timing of periodic clocks from ngspice `wrdata` tables.

Edges are paired by count, not by nearness: the k-th edge of the target
belongs to the k-th edge of the trigger. A delay line longer than one clock
period would otherwise alias to its delay modulo the period. The deck must
therefore hold every clock at a static level until the first bench edge.
"""

import math
import pathlib

import numpy as np


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def read_table(path):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise ValueError(f"{path}: no vector names in the first line")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than three rows")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ValueError("time and value must be equal one-dimensional arrays of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, value


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def crossings(time, value, level, edge):
    """Times where value crosses level in the direction edge ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def paired_delays(trigger_edges, target_edges, skip):
    """Delay of the k-th target edge after the k-th trigger edge, from edge skip on."""
    trigger_edges = np.asarray(trigger_edges, dtype=float)
    target_edges = np.asarray(target_edges, dtype=float)
    count = min(trigger_edges.size, target_edges.size)
    if count < skip + 2:
        raise ValueError(f"only {count} paired edges, {skip + 2} needed")
    delays = target_edges[skip:count] - trigger_edges[skip:count]
    if np.any(delays <= 0):
        raise ValueError("a target edge precedes its trigger edge")
    return delays


def edge_delay(time, trigger, target, level, trigger_edge="rise", target_edge="rise", skip=4):
    """Mean delay from trigger edges to the paired target edges, in seconds."""
    delays = paired_delays(crossings(time, trigger, level, trigger_edge),
                           crossings(time, target, level, target_edge), skip)
    return float(np.mean(delays))


def skew(time, first, second, level, first_edge="rise", second_edge="fall", skip=4):
    """Signed time from each first edge to the nearest second edge, mean, in seconds."""
    edges_first = crossings(time, first, level, first_edge)[skip:]
    edges_second = crossings(time, second, level, second_edge)
    if edges_first.size < 2 or edges_second.size < 2:
        raise ValueError("fewer than two edges for a skew")
    nearest = np.searchsorted(edges_second, edges_first)
    gaps = []
    for edge, index in zip(edges_first, nearest):
        candidates = edges_second[max(index - 1, 0):index + 1]
        gaps.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    return float(np.mean(gaps))


def period(time, value, level, skip=4):
    """Mean period between rising edges from edge skip on."""
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 3:
        raise ValueError("fewer than three rising edges for a period")
    return float(np.mean(np.diff(edges)))


def duty_error(time, value, level, skip=4):
    """High time less half the period, mean over cycles, in seconds."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[skip:]
    if rises.size < 3:
        raise ValueError("fewer than three rising edges for a duty cycle")
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    cycle = float(np.mean(np.diff(rises)))
    return float(np.mean(highs)) - cycle / 2


def phase_error(time, first, second, level, skip=4):
    """Rising edge of second after rising edge of first, less half the period."""
    rises_first = crossings(time, first, level, "rise")[skip:]
    rises_second = crossings(time, second, level, "rise")
    if rises_first.size < 3:
        raise ValueError("fewer than three rising edges for a phase")
    gaps = []
    for rise in rises_first[:-1]:
        later = rises_second[rises_second > rise]
        if later.size:
            gaps.append(later[0] - rise)
    if not gaps:
        raise ValueError("no rising edge of the second clock follows the first")
    cycle = float(np.mean(np.diff(rises_first)))
    return float(np.mean(gaps)) - cycle / 2


# ---------------------------------------------------------------------------
# Code sweeps
# ---------------------------------------------------------------------------
def sweep_figures(delays):
    """Step, range and monotonicity of a delay-per-code list, in the list's unit."""
    delays = [float(value) for value in delays]
    if len(delays) < 2:
        raise ValueError("a sweep needs at least two codes")
    if not all(math.isfinite(value) for value in delays):
        raise ValueError("a code has no finite delay")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {
        "step": max(abs(value) for value in steps),
        "smallest_step": min(steps),
        "range": delays[-1] - delays[0],
        "monotonic": all(value > 0 for value in steps),
    }
