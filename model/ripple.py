# ---------------------------------------------------------------------------
# ripple.py    select ripple at the clock crossings, from edge records
# ---------------------------------------------------------------------------
"""The select's ripple on a steady level, measured from the settled tails.

Every steady level at the sampler input dips at each crossing of the
select's clock, where the select hands over between two data inputs that
hold the same bit, and the dip scales with the level. At a data transition
there is no dip. The ripple is periodic in the half-rate clock, so it is
taken over one clock period P = 2 UI, which holds two halves.

With M the middle of the settled high and low levels and A the half swing,
a level of bit b at phase tau of the period is

    v(tau) = M + (2b - 1) A (1 + r(tau))

The phase is counted from the record's launch. Each boundary k owns one UI of
the profile, its window, which opens where the dip of the boundary's
crossing sets in. In the window of boundary k the level carries
(2 b[k] - 1) A r(tau) when b[k] equals b[k-1], and nothing at a transition.
The levels M + A and M - A are those where the windows open, so r is zero
there and no window boundary adds a step.
"""

import dataclasses

import numpy

from model.inputs import ModelError

PERIOD_UI        = 2
TAIL_TOLERANCE   = 0.01    # of the swing, between the last clock period and the one before
RIPPLE_FLOOR     = 0.005   # of the half swing; a smaller ripple is taken as none
MIRROR_TOLERANCE = 0.25    # of the ripple's peak, between the high and the low level's profile


@dataclasses.dataclass
class Ripple:
    """Ripple fraction r over one clock period and the window of boundary 0 in a record."""

    fraction: numpy.ndarray    # r at phases 0, step, ... over one period
    step: float
    ui: float
    start: float               # record time (s) at which boundary 0's window opens
    middle: float              # M (V)
    half_swing: float          # A (V)

    @property
    def period(self):
        return PERIOD_UI * self.ui

    @property
    def none(self):
        return not numpy.any(self.fraction)

    def amplitude(self, phase):
        """A r (V) at phases (s) counted from a launch at the records' parity."""
        points = numpy.arange(self.fraction.size + 1) * self.step
        values = numpy.append(self.fraction, self.fraction[0])
        return self.half_swing * numpy.interp(numpy.mod(phase, self.period), points, values)

    def window(self, time):
        """Index of the boundary whose window holds each time (s) from a launch at 0."""
        return numpy.floor((numpy.asarray(time, dtype=float) - self.start) / self.ui).astype(int)

    def record(self, time, rising):
        """What the ripple adds (V) to an edge record launched at 0 at times (s).

        The record's bits are all equal before boundary 0 and all equal after it.
        """
        window = self.window(time)
        level = numpy.where(window > 0, 1.0, -1.0) * (1.0 if rising else -1.0)
        return numpy.where(window == 0, 0.0, level * self.amplitude(time))


def periodic_tail(values, samples, swing, what):
    """The last clock period of a record, checked against the one before it."""
    if values.size < 2 * samples + 1:
        raise ModelError(f"the {what} record is {(values.size - 1)} steps long, too short to hold a settled tail"
                         f" of two clock periods ({2 * samples} steps)")
    last, before = values[-samples:], values[-2 * samples:-samples]
    drift = float(numpy.max(numpy.abs(last - before)))
    if drift > TAIL_TOLERANCE * swing:
        raise ModelError(f"the {what} record's last clock period differs from the one before by {drift * 1e3:.2f} mV,"
                         f" more than {100 * TAIL_TOLERANCE:g} % of the swing: its tail has not settled")
    return last


def by_phase(tail, total, samples):
    """Tail samples placed at their phase index within the period, counted from the launch."""
    indices = numpy.arange(total - samples, total) % samples
    profile = numpy.empty(samples)
    profile[indices] = tail
    return profile


def onset_phase(profile, ui_samples):
    """Phase index (within one UI) at which the dip of a clock crossing sets in.

    The two halves are averaged. The dip is the profile's lowest point, and
    it sets in at the knee between it and the highest point of the UI before
    it: the point furthest above the chord that joins the two.
    """
    level = (profile[:ui_samples] + profile[ui_samples:2 * ui_samples]) / 2
    dip = int(numpy.argmin(level))
    before = numpy.mod(dip - numpy.arange(ui_samples - 1, 0, -1), ui_samples)      # furthest first
    peak = int(before[numpy.argmax(level[before])])
    span = numpy.mod(numpy.arange(peak, peak + numpy.mod(dip - peak, ui_samples) + 1), ui_samples)
    if span.size < 3:
        return peak
    chord = numpy.linspace(level[peak], level[dip], span.size)
    return int(span[numpy.argmax(level[span] - chord)])


def crossing_time(values, middle, step):
    above = values > middle
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise ModelError("the rising record never crosses the middle of its levels")
    first = index[0]
    return step * (first + (middle - values[first]) / (values[first + 1] - values[first]))


def measure(rise, fall, step, ui):
    """Ripple of the victim's rising and falling records, launched at 0 on a uniform step (s).

    Fails where a record is too short to hold two settled clock periods, or
    where the high level's ripple does not mirror the low level's, which is
    the sign and phase of a ripple that scales with the level.
    """
    rise, fall = numpy.asarray(rise, dtype=float), numpy.asarray(fall, dtype=float)
    samples = int(round(PERIOD_UI * ui / step))
    ui_samples = samples // PERIOD_UI
    if samples < 4 or abs(samples * step - PERIOD_UI * ui) > 1e-3 * step or samples % PERIOD_UI:
        raise ModelError(f"a clock period of {PERIOD_UI * ui:.4g} s is not a whole number of {step:.4g} s steps")
    swing = float(numpy.mean(rise[-samples:]) - numpy.mean(fall[-samples:]))
    if not swing > 0:
        raise ModelError("the victim's records settle to no swing")
    high = by_phase(periodic_tail(rise, samples, swing, "rising"), rise.size, samples)
    low = by_phase(periodic_tail(fall, samples, swing, "falling"), fall.size, samples)

    # levels where the dip of each half sets in
    onset = onset_phase((high - low) / 2, ui_samples)
    opens = [onset, onset + ui_samples]
    level_high, level_low = float(numpy.mean(high[opens])), float(numpy.mean(low[opens]))
    middle, half_swing = (level_high + level_low) / 2, (level_high - level_low) / 2
    if not half_swing > 0:
        raise ModelError("the victim's high level lies below its low level where the dip sets in")
    from_high = (high - level_high) / half_swing
    from_low = (level_low - low) / half_swing

    peak = float(max(numpy.max(numpy.abs(from_high)), numpy.max(numpy.abs(from_low))))
    if peak < RIPPLE_FLOOR:
        fraction = numpy.zeros(samples)
    else:
        mismatch = float(numpy.max(numpy.abs(from_high - from_low)))
        if mismatch > MIRROR_TOLERANCE * peak:
            raise ModelError(f"the ripple of the high level differs from the mirrored ripple of the low level by"
                             f" {100 * mismatch:.1f} % of the half swing against a peak of {100 * peak:.1f} %:"
                             f" its sign or phase does not follow the level")
        fraction = (from_high + from_low) / 2

    # boundary 0 owns the window that holds the rising record's crossing
    crossing = crossing_time(rise, middle, step)
    start = onset * step + numpy.floor((crossing - onset * step) / ui) * ui
    return Ripple(fraction=fraction, step=step, ui=ui, start=float(start), middle=middle, half_swing=half_swing)
