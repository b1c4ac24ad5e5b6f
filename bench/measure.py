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
def signal(time, value, start, stop):
    """Checked float arrays of a simulator waveform that covers [start, stop]."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.size != value.size or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(value)) or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the signal has non-finite values or time runs backwards")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the signal")
    return time, value


# ---------------------------------------------------------------------------
# Eye at the sampler input
# ---------------------------------------------------------------------------
def eye(time, voltage, start, stop, ui=UI, phases=250, taps=(7, 6)):
    """Eye height (V, peak-to-peak differential) and width (UI) at a zero threshold.

    The waveform is folded on the bit period. Each bit is labelled from the PRBS7
    shift that best matches decisions at the mean level of some phase, so an eye
    closed by offset or noise still gets true labels.
    """
    time, voltage = signal(time, voltage, start, stop)

    count = int((stop - start) // ui)
    offsets = numpy.arange(phases) * ui / phases
    grid = start + numpy.arange(count)[:, None] * ui + offsets[None, :]
    folded = numpy.interp(grid, time, voltage)

    labelled = None
    for phase in range(0, phases, max(1, phases // 25)):
        samples = folded[:, phase]
        found = align_prbs(samples > samples.mean(), taps)
        if labelled is None or found[2] > labelled[2]:
            labelled = found
    sent, polarity, agreement = labelled
    ones = (sent == 1) if polarity > 0 else (sent == 0)
    if ones.all() or not ones.any():
        raise MeasureError("the labels hold one level only")

    top = folded[ones].min(axis=0)
    bottom = folded[~ones].max(axis=0)
    height = top - bottom
    open_phase = (top > 0) & (bottom < 0)

    best = int(numpy.argmax(height))
    right = left = 0
    if open_phase[best]:
        while right < phases - 1 and open_phase[(best + right + 1) % phases]:
            right += 1
        while left + right < phases - 1 and open_phase[(best - left - 1) % phases]:
            left += 1
        width = 1 + left + right
    else:
        width = 0
    return {
        "height": float(height.max()),
        "width": width / phases,
        "phase": float(offsets[best]),
        "polarity": polarity,
        "agreement": float(agreement),
        "bits": count,
        "folded": folded,
        "ones": ones,
        "offsets": offsets,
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
