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
"""

import numpy

from model.inputs import ModelError


# ---------------------------------------------------------------------------
# Edge responses split into odd and even parts
# ---------------------------------------------------------------------------
class Response:
    """One driver's edges on the input grid, in odd and even parts.

    The even part of a real record ends at a small residue r instead of zero,
    which would move the level by r at every transition. The residue is taken
    out along the victim's own settling shape (odd / swing), so each edge ends
    exactly where the opposite edge starts.
    """

    def __init__(self, edges, step, shape=None):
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
    """Victim and neighbour responses of one set of inputs."""
    victim = Response(inputs.victim, inputs.step)
    neighbours = {name: Response(edges, inputs.step, victim.shape) for name, edges in inputs.neighbours.items()}
    return victim, neighbours


def pulse_peak(response, ui):
    """Time (s) from the launch at which the odd part's pulse response peaks."""
    grid = numpy.arange(0.0, response.length + ui, response.time[1])
    return float(grid[numpy.argmax(response.pulse_at(grid, ui))])


# ---------------------------------------------------------------------------
# Waveform of a bit sequence
# ---------------------------------------------------------------------------
def waveform(response, bits, launches, times):
    """Superposed waveform (V) at times for bits launched at launches (s).

    Before launches[1] the line sits at the level of bits[0].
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
    return voltage + numpy.cumsum(settled)[:-1]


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


def extreme(pulse, even, decided=None, value=1, largest=False, patterns=False):
    """Lowest (or highest) sum of b p + (b xor b_previous) even per row.

    decided is the column whose bit is held at value. The bit before the first
    column is free. With patterns the bits of each row's extreme are returned.
    """
    sign = -1.0 if largest else 1.0
    pulse = sign * numpy.asarray(pulse, dtype=float)
    even = sign * numpy.asarray(even, dtype=float)
    rows, columns = pulse.shape
    choices = numpy.zeros((columns, 2, rows), dtype=int)

    # first column, previous bit free
    cost = numpy.empty((2, rows))
    for bit in (0, 1):
        flip = even[:, 0] < 0
        cost[bit] = bit * pulse[:, 0] + numpy.where(flip, even[:, 0], 0.0)
        choices[0, bit] = numpy.where(flip, 1 - bit, bit)
    if decided == 0:
        cost[1 - value] = numpy.inf

    for column in range(1, columns):
        following = numpy.empty_like(cost)
        for bit in (0, 1):
            stay = cost[bit]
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


def worst_case(inputs, times, victim=None, neighbours=None):
    """Worst one and worst zero of the decided bit (launched at 0) at times.

    The neighbours' bits are independent of the victim's and of each other,
    so their lowest and highest crosstalk add to the worst zero and one.
    Returns levels in V: top, bottom, the victim's own top and bottom, and
    each neighbour's (lowest, highest) crosstalk.
    """
    if victim is None:
        victim, neighbours = responses(inputs)
    times = numpy.asarray(times, dtype=float)
    columns = boundaries(victim, times, inputs.ui)
    decided = int(numpy.nonzero(columns == 0)[0][0])
    pulse, even = cursors(victim, times, inputs.ui, columns)
    own_top = victim.low + extreme(pulse, even, decided, 1)
    own_bottom = victim.low + extreme(pulse, even, decided, 0, largest=True)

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
            "crosstalk": crosstalk}
