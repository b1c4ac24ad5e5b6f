# ---------------------------------------------------------------------------
# measure.py    eye, bit count and energy figures of a lane run
# ---------------------------------------------------------------------------
"""Figures of one lane run, read from what ngspice and the checker wrote."""

import re

import numpy

UI = 250e-12


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# PRBS7 reference
# ---------------------------------------------------------------------------
def prbs7(taps=(7, 6), length=127, state=0x7F):
    """Serial PRBS7 from a Fibonacci register: b[n] = b[n-taps[0]] ^ b[n-taps[1]]."""
    bits = []
    history = [(state >> i) & 1 for i in range(7)]
    for _ in range(length):
        bit = history[-taps[0]] ^ history[-taps[1]]
        history.append(bit)
        bits.append(bit)
    return numpy.array(bits, dtype=int)


def align_prbs(decisions, taps=(7, 6)):
    """Best cyclic shift and polarity of PRBS7 against hard decisions.

    Returns (labels, polarity, agreement) where polarity is +1 when a one is sent
    as a positive differential voltage.
    """
    decisions = numpy.asarray(decisions, dtype=int)
    if decisions.size < 127:
        raise MeasureError(f"{decisions.size} decisions are fewer than one PRBS7 period")
    period = prbs7(taps)
    best = None
    for shift in range(127):
        sequence = numpy.resize(numpy.roll(period, -shift), decisions.size)
        for polarity in (1, -1):
            labels = sequence if polarity > 0 else 1 - sequence
            agreement = numpy.mean(labels == decisions)
            if best is None or agreement > best[2]:
                best = (sequence, polarity, agreement)
    return best


# ---------------------------------------------------------------------------
# Sampled signals
# ---------------------------------------------------------------------------
def arrays(time, value):
    """Checked float arrays of a simulator waveform: equal, finite, time running forwards."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.size != value.size or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    finite = numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))
    if not finite or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the signal has non-finite values or time runs backwards")
    return time, value


def signal(time, value, start, stop):
    """Checked float arrays of a simulator waveform that covers [start, stop]."""
    time, value = arrays(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the signal")
    return time, value


# ---------------------------------------------------------------------------
# Level crossings
# ---------------------------------------------------------------------------
def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    time, signal = arrays(time, signal)
    if not numpy.isfinite(level):
        raise MeasureError("the level is not finite")
    above = signal > level
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ---------------------------------------------------------------------------
# Eye at the sampler input
# ---------------------------------------------------------------------------
def fold(time, voltage, start, stop, ui, centre, offsets):
    """Rows of one UI each, centred on start + centre + k * ui and lying inside [start, stop]."""
    first = start + centre if centre >= ui / 2 else start + centre + ui
    rows = int(numpy.floor((stop - first - offsets[-1]) / ui + 1e-9)) + 1
    if rows < 127:
        raise MeasureError(f"{max(rows, 0)} bits in the window are fewer than one PRBS7 period")
    centres = first + numpy.arange(rows) * ui
    return numpy.interp(centres[:, None] + offsets[None, :], time, voltage)


def opening(top, bottom, offsets):
    """Left and right edges (s) of the widest run of columns open at zero, or None."""
    margin = numpy.minimum(top, -bottom)
    open_column = numpy.concatenate([[False], margin > 0, [False]]).astype(int)
    rises = numpy.nonzero(numpy.diff(open_column) == 1)[0]
    falls = numpy.nonzero(numpy.diff(open_column) == -1)[0] - 1
    if rises.size == 0:
        return None
    longest = int(numpy.argmax(falls - rises))
    first, last = rises[longest], falls[longest]

    # edges between columns by linear interpolation of the margin
    left, right = offsets[first], offsets[last]
    if first > 0:
        left -= (offsets[first] - offsets[first - 1]) * margin[first] / (margin[first] - margin[first - 1])
    if last < offsets.size - 1:
        right += (offsets[last + 1] - offsets[last]) * margin[last] / (margin[last] - margin[last + 1])
    return left, right


def eye(time, voltage, start, stop, ui=UI, phases=250, taps=(7, 6)):
    """Eye height (V, peak-to-peak differential) and width (UI) at a zero threshold.

    The fold is centred half a UI from the circular mean of the data crossings,
    then again on the middle of the opening, so the opening never wraps. Bits are
    labelled from the PRBS7 shift that best matches decisions at the centre.
    offsets are relative to the eye centre; phase is the centre modulo the UI
    from start.
    """
    time, voltage = signal(time, voltage, start, stop)
    offsets = (numpy.arange(phases) - phases // 2) * ui / phases
    middle = phases // 2

    # crossing phase
    inside = (time >= start) & (time <= stop)
    level = mean(time, voltage, start, stop)
    moments = numpy.concatenate([crossings(time[inside], voltage[inside], level, rising)
                                 for rising in (True, False)])
    if moments.size == 0:
        raise MeasureError("the data never crosses its mean level in the window")
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * (moments - start) / ui)))
    centre = (angle / (2 * numpy.pi) * ui + ui / 2) % ui

    # fold on the crossings, then on the opening
    for attempt in range(2):
        folded = fold(time, voltage, start, stop, ui, centre, offsets)
        samples = folded[:, middle]
        sent, polarity, agreement = align_prbs(samples > samples.mean(), taps)
        ones = (sent == 1) if polarity > 0 else (sent == 0)
        if ones.all() or not ones.any():
            raise MeasureError("the labels hold one level only")
        top = folded[ones].min(axis=0)
        bottom = folded[~ones].max(axis=0)
        edges = opening(top, bottom, offsets)
        if edges is None or attempt == 1:
            break
        centre = (centre + (edges[0] + edges[1]) / 2) % ui

    return {
        "height": float((top - bottom).max()),
        "width": 0.0 if edges is None else float((edges[1] - edges[0]) / ui),
        "phase": float(centre),
        "polarity": polarity,
        "agreement": float(agreement),
        "bits": folded.shape[0],
        "folded": folded,
        "ones": ones,
        "offsets": offsets,
    }


# ---------------------------------------------------------------------------
# Received words
# ---------------------------------------------------------------------------
def sample_words(time, bits, clock, threshold, start, stop):
    """Words on each rising clock edge in [start, stop], with the worst setup and hold (s).

    bits[i] is bit i of the word. Setup and hold run from an edge to the nearest
    crossing of any bit; a bit with no crossing within one clock period counts
    as one period.
    """
    if len(bits) != 16:
        raise MeasureError(f"{len(bits)} bit vectors, not 16")
    time, clock = signal(time, clock, start, stop)
    levels = [signal(time, bit, start, stop)[1] for bit in bits]
    if not numpy.isfinite(threshold):
        raise MeasureError("the threshold is not finite")

    # clock edges and period
    rising = crossings(time, clock, threshold, True)
    edges = rising[(rising >= start) & (rising <= stop)]
    if edges.size == 0:
        raise MeasureError(f"no rising clock edge between {start:g} and {stop:g} s")
    if rising.size < 2:
        raise MeasureError("one clock edge gives no period")
    period = float(numpy.median(numpy.diff(rising)))

    # words
    words = [0] * edges.size
    for index, level in enumerate(levels):
        high = numpy.interp(edges, time, level) > threshold
        words = [word | (int(bit) << index) for word, bit in zip(words, high)]

    # margins to the nearest data crossing
    moments = numpy.concatenate([[-numpy.inf], *[crossings(time, level, threshold, direction)
                                                 for level in levels for direction in (True, False)],
                                 [numpy.inf]])
    moments.sort()
    after = numpy.searchsorted(moments, edges, side="right")
    setup = numpy.minimum(edges - moments[after - 1], period)
    hold = numpy.minimum(moments[after] - edges, period)
    return {
        "edges": edges,
        "words": words,
        "setup": float(setup.min()),
        "hold": float(hold.min()),
    }


# ---------------------------------------------------------------------------
# Checker report
# ---------------------------------------------------------------------------
CHECK_LINE = re.compile(r"prbs_check\s+bits=(\d+)\s+errors=(\d+)\s+locked=([01])")


def checker(log_text):
    """Bits compared, errors and lock state from the last checker line of a log."""
    found = CHECK_LINE.findall(log_text)
    if not found:
        raise MeasureError("the log has no prbs_check line")
    bits, errors, locked = (int(value) for value in found[-1])
    return {"bits": bits, "errors": errors, "locked": bool(locked)}


# ---------------------------------------------------------------------------
# Mean of a sampled signal
# ---------------------------------------------------------------------------
def mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own steps."""
    time, value = signal(time, value, start, stop)
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.interp(grid, time, value)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(grid)) / (stop - start))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def median(time, value, start, stop, step=1e-12):
    """Median of value over [start, stop], resampled on a uniform step so dense simulator steps weigh no more."""
    time, value = signal(time, value, start, stop)
    if not step > 0:
        raise MeasureError("the step must be positive")
    grid = numpy.linspace(start, stop, max(int(round((stop - start) / step)), 1) + 1)
    return float(numpy.median(numpy.interp(grid, time, value)))


def settle_time(time, value, start, stop, span, tolerance, statistic=None):
    """Start (s) of the earliest window from which every later window's mean is settled.

    Windows of length span run from start. final is the mean of the last whole
    window before stop, and a mean is settled within tolerance * |final| of it.
    statistic(time, value, start, stop) replaces the mean where given, for
    example median(), which passes over short dips that a mean would count.
    """
    time, value = signal(time, value, start, stop)
    if not (span > 0 and tolerance > 0):
        raise MeasureError("span and tolerance must be positive")
    count = int(numpy.floor((stop - start) / span + 1e-9))
    if count < 2:
        raise MeasureError(f"the window holds {count} spans, fewer than two")

    statistic = statistic or mean
    means = numpy.array([statistic(time, value, start + index * span, min(start + (index + 1) * span, stop))
                         for index in range(count)])
    final = means[-1]
    if final == 0 or not numpy.isfinite(final):
        raise MeasureError(f"the final mean {final:g} gives no tolerance")
    outside = numpy.nonzero(numpy.abs(means - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(start)
    if outside[-1] + 1 >= count - 1:
        raise MeasureError("the value never settles inside the window")
    return float(start + (outside[-1] + 1) * span)


# ---------------------------------------------------------------------------
# Energy per bit
# ---------------------------------------------------------------------------
def energy_per_bit(currents, vdd, shared, wires=8, bit_rate=4e9):
    """Energy per bit (J) of one wire with 1/wires of the shared groups.

    currents maps a supply group to its mean current drawn from vdd (A, positive).
    shared names the groups that serve every wire of the slice.
    """
    if not currents:
        raise MeasureError("no supply currents")
    for name, value in currents.items():
        if value is None or not numpy.isfinite(value):
            raise MeasureError(f"supply group {name} has no current")
        if value < 0:
            raise MeasureError(f"supply group {name} delivers {value:g} A back into vdd")
    missing = set(shared) - set(currents)
    if missing:
        raise MeasureError(f"shared groups {sorted(missing)} have no current")
    power = sum(vdd * value / (wires if name in shared else 1) for name, value in currents.items())
    return power / bit_rate
