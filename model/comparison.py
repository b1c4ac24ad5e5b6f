# ---------------------------------------------------------------------------
# comparison.py    model waveform on the lane's own stimulus
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy

from model import superposition
from model.inputs import ModelError

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"
if str(BENCH) not in sys.path:
    sys.path.insert(0, str(BENCH))
import measure  # noqa: E402


def launch_times(launch, count, ui):
    """Launch time of every bit, from the first one or from a list."""
    launch = numpy.atleast_1d(numpy.asarray(launch, dtype=float))
    if launch.size == 1:
        return launch[0] + numpy.arange(count) * ui
    if launch.size != count:
        raise ModelError(f"{launch.size} launch times for {count} bits")
    return launch


def predict(inputs, bits, launch, times, neighbour_bits=None, neighbour_launch=None):
    """Victim waveform plus every neighbour's crosstalk (V) at times.

    launch is the first bit's launch time (s), or one per bit. Each neighbour
    named in inputs needs its bits; its launch defaults to the victim's.
    """
    victim, neighbours = superposition.responses(inputs)
    bits = numpy.asarray(bits)
    neighbour_bits = dict(neighbour_bits or {})
    neighbour_launch = dict(neighbour_launch or {})
    if set(neighbour_bits) != set(neighbours):
        raise ModelError(f"neighbour sequences {sorted(neighbour_bits)} do not match the inputs'"
                         f" neighbours {sorted(neighbours)}")
    unknown = set(neighbour_launch) - set(neighbours)
    if unknown:
        raise ModelError(f"launch times for unknown neighbours {sorted(unknown)}")

    voltage = superposition.waveform(victim, bits, launch_times(launch, bits.size, inputs.ui), times)
    for name, response in neighbours.items():
        sequence = numpy.asarray(neighbour_bits[name])
        moments = launch_times(neighbour_launch.get(name, launch), sequence.size, inputs.ui)
        voltage = voltage + superposition.waveform(response, sequence, moments, times)
    return voltage


def compare(inputs, bits, launch, neighbour_bits=None, neighbour_launch=None, start=None, stop=None,
            taps=(7, 6)):
    """Predicted waveform and its eye, measured as the lane measures a transistor eye.

    start and stop bound the eye window (s). By default it opens one record
    length after the first launch and closes at the last one.
    """
    bits = numpy.asarray(bits)
    launches = launch_times(launch, bits.size, inputs.ui)
    times = numpy.arange(launches[0], launches[-1] + inputs.ui, inputs.step)
    voltage = predict(inputs, bits, launches, times, neighbour_bits, neighbour_launch)
    record = (inputs.victim.rise.size - 1) * inputs.step
    start = launches[0] + record if start is None else start
    stop = launches[-1] if stop is None else stop
    try:
        found = measure.eye(times, voltage, start, stop, inputs.ui, taps=taps)
    except measure.MeasureError as error:
        raise ModelError(f"eye of the predicted waveform: {error}") from None
    return {"time": times, "voltage": voltage, "eye": found}


def disagreement_pct(model, transistors):
    """Magnitude of the model's error against the transistors' figure, in percent."""
    model, transistors = float(model), float(transistors)
    if not (numpy.isfinite(model) and numpy.isfinite(transistors)):
        raise ModelError("a figure to compare is not finite")
    if transistors <= 0:
        raise ModelError(f"the transistors' figure {transistors:g} is not open, so no agreement can be taken")
    return 100 * abs(model - transistors) / transistors
