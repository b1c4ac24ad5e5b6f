#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clockmeas.py    edge delays and duty cycle of clock waveforms
# ---------------------------------------------------------------------------
"""Edge timing of periodic clocks from ngspice `wrdata` tables.

A delay line longer than one clock period aliases to its delay modulo the
period when edges are paired by nearness, and pairing by count from the
start goes wrong by a period when the line swallows a short pulse at
start-up. tagged_delay therefore pairs edges from a tag, the last pulse that
is clearly longer than half a period, whatever happened before it.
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


def tag(time, value, level, polarity="high", minimum=0.56):
    """Start time of the last pulse of the given polarity longer than minimum periods."""
    if polarity not in ("high", "low"):
        raise ValueError(f"polarity must be 'high' or 'low', not {polarity!r}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    starts, ends = (rises, falls) if polarity == "high" else (falls, rises)
    if rises.size < 3:
        raise ValueError("fewer than three rising edges around a tag")
    cycle = float(np.median(np.diff(rises)))
    found = None
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start > minimum * cycle:
            found = start
    if found is None:
        raise ValueError("no tag pulse")
    return float(found), cycle


def tagged_delay(time, trigger, target, level, polarity="high", skip=5, target_level=None):
    """Mean rising-edge delay, paired from the tag pulse of trigger and target.

    The k-th rising edge after the tag's start in the trigger belongs to the
    k-th one after it in the target. The first skip pairs after the tag are
    left out while the disturbance of the tag settles.
    """
    if target_level is None:
        target_level = level
    start_trigger, cycle = tag(time, trigger, level, polarity)
    start_target, _ = tag(time, target, target_level, polarity)
    rises_trigger = crossings(time, trigger, level, "rise")
    rises_target = crossings(time, target, target_level, "rise")
    rises_trigger = rises_trigger[rises_trigger >= start_trigger][skip:]
    rises_target = rises_target[rises_target >= start_target][skip:]
    count = min(rises_trigger.size, rises_target.size)
    if count < 2:
        raise ValueError(f"only {count} paired edges after the tag")
    delays = rises_target[:count] - rises_trigger[:count]
    if abs(float(np.mean(delays)) - (start_target - start_trigger)) > cycle / 4:
        raise ValueError("the tag and the settled edges disagree by more than a quarter period")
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
    if not highs:
        raise ValueError("no falling edge follows a rising edge")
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


def average(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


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
