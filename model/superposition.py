# ---------------------------------------------------------------------------
# superposition.py    edge superposition and worst-case peak distortion
# ---------------------------------------------------------------------------
"""Waveforms and worst-case levels built from rising and falling edge responses.

With bits b[k] launched at boundaries k * ui, a waveform is the low level plus
the rising response rho at every 0 to 1 boundary and the falling response phi
at every 1 to 0 boundary. Writing odd = (rho - phi) / 2 and even = (rho + phi) / 2,

    v(t) = low + sum_k b[k] p(t - k ui) + sum_k (b[k] xor b[k-1]) even(t - k ui)

where p(t) = odd(t) - odd(t - ui) is the pulse response of the odd part. The
even part is what a rising edge adds over a mirrored falling edge, and it is
zero for a linear driver. Every term depends on one bit or on two adjacent
bits, so the lowest and highest level over all patterns is a shortest path
through a two-state trellis (the previous bit), found exactly by dynamic
programming. The worst one is that minimum with the decided bit held at one,
so no pattern of the superposition lies below it at that time. A bound from
one pulse response alone would treat a slow rising edge as an average edge.
Edges older than the record are taken as settled.

The victim's records also carry the select's ripple at each clock crossing
(model.ripple). Superposed, it would act as interference that cancels or
doubles with the pattern, so it is taken out of the records and added back
for each bit that equals the one before it. That term depends on two
adjacent bits as well, so the trellis stays exact. The ripple's half of the
clock period is not known at a sampling time, so the worst case takes both.
"""

import numpy

from model import ripple as select_ripple
from model.inputs import Edges, ModelError


# ---------------------------------------------------------------------------
# Edge responses split into odd and even parts
# ---------------------------------------------------------------------------
class Response:
    """One driver's edges on the input grid, in odd and even parts.

    The even part of a real record ends at a small residue r instead of zero,
    which would move the level by r at every transition. The residue is taken
    out along the victim's own settling shape (odd / swing), so each edge ends
    exactly where the opposite edge starts. With ui the select's ripple is
    measured and taken out of the records first.
    """

    def __init__(self, edges, step, shape=None, ui=None):
        self.ripple = None
        if ui is not None:
            self.ripple = select_ripple.measure(edges.rise, edges.fall, step, ui)
            moments = numpy.arange(edges.rise.size) * step
            edges = Edges(edges.rise - self.ripple.record(moments, True),
                          edges.fall - self.ripple.record(moments, False))
        rise = edges.rise - edges.rise[0]
        fall = edges.fall - edges.fall[0]
        odd = (rise - fall) / 2
        even = (rise + fall) / 2
        if shape is None:
            if odd[-1] <= 0:
                raise ModelError("the victim's edges settle to no swing")
            shape = odd / odd[-1]
        self.low = float(edges.rise[0])
        self.swing = float(odd[-1])
        self.odd = odd
        self.even = even - even[-1] * shape
        self.shape = shape
        self.time = numpy.arange(odd.size) * step
        self.length = float(self.time[-1])

    def odd_at(self, delay):
        return numpy.interp(delay, self.time, self.odd, left=0.0, right=self.swing)

    def even_at(self, delay):
        return numpy.interp(delay, self.time, self.even, left=0.0, right=0.0)

    def pulse_at(self, delay, ui):
        return self.odd_at(delay) - self.odd_at(delay - ui)

    def edge_at(self, delay, rising):
        odd = self.odd_at(delay)
        return (odd if rising else -odd) + self.even_at(delay)


def responses(inputs):
    """Victim and neighbour responses of one set of inputs; only the victim's select ripples."""
    victim = Response(inputs.victim, inputs.step, ui=inputs.ui)
    neighbours = {name: Response(edges, inputs.step, victim.shape) for name, edges in inputs.neighbours.items()}
    return victim, neighbours


def pulse_peak(response, ui):
    """Time (s) from the launch at which the odd part's pulse response peaks."""
    grid = numpy.arange(0.0, response.length + ui, response.time[1])
    return float(grid[numpy.argmax(response.pulse_at(grid, ui))])


# ---------------------------------------------------------------------------
# Waveform of a bit sequence
# ---------------------------------------------------------------------------
def waveform(response, bits, launches, times, parity=0):
    """Superposed waveform (V) at times for bits launched at launches (s).

    Before launches[1] the line sits at the level of bits[0], and after the
    last bit's window it holds that bit. parity is the half of the clock
    period in which bits[0] lies against the records' own launches.
    """
    bits = numpy.asarray(bits)
    launches = numpy.asarray(launches, dtype=float)
    times = numpy.asarray(times, dtype=float)
    if bits.ndim != 1 or bits.size < 1 or not numpy.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a sequence of zeros and ones")
    if launches.shape != bits.shape or numpy.any(numpy.diff(launches) <= 0):
        raise ModelError("every bit needs its own rising launch time")
    if times.ndim != 1 or numpy.any(numpy.diff(times) < 0):
        raise ModelError("times must run forward")

    voltage = numpy.full(times.size, response.low + response.swing * bits[0])
    settled = numpy.zeros(times.size + 1)
    for index in numpy.nonzero(numpy.diff(bits))[0] + 1:
        rising = bool(bits[index])
        first = numpy.searchsorted(times, launches[index])
        last = numpy.searchsorted(times, launches[index] + response.length, side="right")
        voltage[first:last] += response.edge_at(times[first:last] - launches[index], rising)
        settled[last] += response.swing if rising else -response.swing
    voltage += numpy.cumsum(settled)[:-1]
    if response.ripple is None:
        return voltage

    # ripple of each window whose bit equals the one before
    ui = response.ripple.ui
    window = numpy.searchsorted(launches + response.ripple.start, times, side="right") - 1
    owner = numpy.clip(window, 0, bits.size - 1)
    steady = (window < 1) | (times >= launches[-1] + response.ripple.start + ui)
    steady |= bits[owner] == bits[numpy.maximum(owner - 1, 0)]
    sign = 2.0 * bits[owner] - 1.0
    phase = times - launches[owner] + ((owner + parity) % 2) * ui
    return voltage + numpy.where(steady, sign * response.ripple.amplitude(phase), 0.0)


# ---------------------------------------------------------------------------
# Worst case over every pattern
# ---------------------------------------------------------------------------
def cursors(response, times, ui, boundaries):
    """Pulse and even-part values (rows: times, columns: boundaries, oldest first)."""
    delay = numpy.asarray(times, dtype=float)[:, None] - numpy.asarray(boundaries)[None, :] * ui
    return response.pulse_at(delay, ui), response.even_at(delay)


def boundaries(response, times, ui):
    """Boundaries whose bits reach any of times, always including boundary 0."""
    oldest = int(numpy.floor((numpy.min(times) - response.length - ui) / ui)) - 1
    newest = int(numpy.floor(numpy.max(times) / ui)) + 1
    return numpy.arange(min(oldest, 0), max(newest, 0) + 1)


def extreme(pulse, even, decided=None, value=1, largest=False, patterns=False, steady=None):
    """Lowest (or highest) sum of b p + (b xor b_previous) even + (b == b_previous) steady[b] per row.

    decided is the column whose bit is held at value. The bit before the first
    column is free. steady holds what a bit of 0 and of 1 adds where it equals
    the bit before (two arrays shaped as pulse), zero where it is None. With
    patterns the bits of each row's extreme are returned.
    """
    sign = -1.0 if largest else 1.0
    pulse = sign * numpy.asarray(pulse, dtype=float)
    even = sign * numpy.asarray(even, dtype=float)
    rows, columns = pulse.shape
    steady = numpy.zeros((2, rows, columns)) if steady is None else sign * numpy.asarray(steady, dtype=float)
    choices = numpy.zeros((columns, 2, rows), dtype=int)

    # first column, previous bit free
    cost = numpy.empty((2, rows))
    for bit in (0, 1):
        flip = even[:, 0] < steady[bit][:, 0]
        cost[bit] = bit * pulse[:, 0] + numpy.where(flip, even[:, 0], steady[bit][:, 0])
        choices[0, bit] = numpy.where(flip, 1 - bit, bit)
    if decided == 0:
        cost[1 - value] = numpy.inf

    for column in range(1, columns):
        following = numpy.empty_like(cost)
        for bit in (0, 1):
            stay = cost[bit] + steady[bit][:, column]
            change = cost[1 - bit] + even[:, column]
            choices[column, bit] = numpy.where(change < stay, 1 - bit, bit)
            following[bit] = bit * pulse[:, column] + numpy.minimum(stay, change)
        if decided == column:
            following[1 - value] = numpy.inf
        cost = following

    last = numpy.argmin(cost, axis=0)
    best = sign * cost[last, numpy.arange(rows)]
    if not patterns:
        return best
    bits = numpy.empty((rows, columns), dtype=int)
    state = last
    for column in range(columns - 1, -1, -1):
        bits[:, column] = state
        state = choices[column, state, numpy.arange(rows)]
    return best, bits


def ripple_terms(response, times, ui, columns, parity):
    """What a steady bit of 0 and of 1 adds at times, in the column of the window that holds each time.

    parity is the half of the clock period in which boundary 0 lies.
    """
    terms = numpy.zeros((2, times.size, columns.size))
    if response.ripple is None:
        return terms
    column = response.ripple.window(times) - columns[0]
    if numpy.any(column < 0) or numpy.any(column >= columns.size):
        raise ModelError("a sampling time lies in the ripple window of a boundary outside the record")
    high = response.ripple.amplitude(times + parity * ui)
    terms[1, numpy.arange(times.size), column] = high
    terms[0, numpy.arange(times.size), column] = -high
    return terms


def worst_case(inputs, times, victim=None, neighbours=None):
    """Worst one and worst zero of the decided bit (launched at 0) at times.

    The neighbours' bits are independent of the victim's and of each other,
    so their lowest and highest crosstalk add to the worst zero and one.
    Returns levels in V: top, bottom, the victim's own top and bottom with
    and without the select's ripple, and each neighbour's (lowest, highest)
    crosstalk.
    """
    if victim is None:
        victim, neighbours = responses(inputs)
    times = numpy.asarray(times, dtype=float)
    columns = boundaries(victim, times, inputs.ui)
    decided = int(numpy.nonzero(columns == 0)[0][0])
    pulse, even = cursors(victim, times, inputs.ui, columns)
    smooth_top = victim.low + extreme(pulse, even, decided, 1)
    smooth_bottom = victim.low + extreme(pulse, even, decided, 0, largest=True)
    own_top, own_bottom = smooth_top, smooth_bottom
    if victim.ripple is not None and not victim.ripple.none:
        halves = [ripple_terms(victim, times, inputs.ui, columns, parity) for parity in (0, 1)]
        own_top = numpy.minimum(*[victim.low + extreme(pulse, even, decided, 1, steady=terms) for terms in halves])
        own_bottom = numpy.maximum(*[victim.low + extreme(pulse, even, decided, 0, largest=True, steady=terms)
                                     for terms in halves])

    crosstalk = {}
    top, bottom = own_top.copy(), own_bottom.copy()
    for name, response in neighbours.items():
        pulse, even = cursors(response, times, inputs.ui, boundaries(response, times, inputs.ui))
        lowest = response.low + extreme(pulse, even)
        highest = response.low + extreme(pulse, even, largest=True)
        crosstalk[name] = (lowest, highest)
        top += lowest
        bottom += highest
    return {"top": top, "bottom": bottom, "victim_top": own_top, "victim_bottom": own_bottom,
            "smooth_top": smooth_top, "smooth_bottom": smooth_bottom, "crosstalk": crosstalk}
