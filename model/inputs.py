# ---------------------------------------------------------------------------
# inputs.py    block-bench figures that feed the model
# ---------------------------------------------------------------------------
"""Inputs of the peak-distortion model at one corner, and their text file.

The file holds `key value ...` lines, then a `columns` line and a table of
numbers that runs to its end. Lines starting with # and blank lines are
skipped. Every key below is required exactly once.

    corner          tt
    ui_s            2.5e-10
    offset_mv       -1.2 0.8          one signed offset per sampler, after trim
    sensitivity_mv  10
    skew_s          1.31e-10          launch to the sampling edge at code 0
    deskew_s        2.0e-10 2.08e-10 ...   line delay of every code
    columns         time_s victim_rise_v victim_fall_v above_rise_v above_fall_v
    0.0             -0.2  0.2  0.0  0.0
    1.0e-12         ...

Time starts at 0, where the edge is launched, on a uniform step. The victim's
rising and falling responses are the differential voltage at its sampler input
for one edge after a long steady level. Each neighbour adds a pair of columns,
NAME_rise_v and NAME_fall_v, with its own edge at time 0 seen at the victim's
sampler input. The record must be long enough for every edge to settle, and
the victim's must end in two clock periods (4 UI) of settled select ripple.
"""

import dataclasses
import math
import pathlib
import re

import numpy

# An edge record must settle to this fraction of the victim's swing
LEVEL_TOLERANCE = 0.02

STEP_TOLERANCE = 1e-3
NAME           = re.compile(r"^[a-z][a-z0-9]*$")
SCALARS        = ("ui_s", "sensitivity_mv", "skew_s")
KEYS           = ("corner", "offset_mv", "deskew_s") + SCALARS


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Edge responses
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Edges:
    """Rising and falling edge responses (V) at the victim's sampler input."""

    rise: numpy.ndarray
    fall: numpy.ndarray

    def __post_init__(self):
        self.rise = finite_vector(self.rise, "rising edge response")
        self.fall = finite_vector(self.fall, "falling edge response")
        if self.rise.size != self.fall.size:
            raise ModelError(f"rising and falling records differ in length ({self.rise.size}, {self.fall.size})")


def finite_vector(values, what, minimum=2):
    try:
        values = numpy.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{what} is not numeric: {error}") from None
    if values.ndim != 1 or values.size < minimum:
        raise ModelError(f"{what} needs a list of at least {minimum} values")
    if not numpy.all(numpy.isfinite(values)):
        raise ModelError(f"{what} holds non-finite values")
    return values


def finite_number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


# ---------------------------------------------------------------------------
# Inputs of one corner
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class Inputs:
    """Edge responses on a uniform grid from the launch, sampler and clock figures.

    step, ui, skew and deskew are in seconds, offset_mv and sensitivity_mv in
    mV. deskew holds the line's delay at every code, so code c samples at
    skew + deskew[c] - deskew[0] after a launch.
    """

    step: float
    ui: float
    victim: Edges
    neighbours: dict
    offset_mv: tuple
    sensitivity_mv: float
    skew: float
    deskew: numpy.ndarray
    corner: str = ""

    def __post_init__(self):
        self.step = finite_number(self.step, "time step")
        self.ui = finite_number(self.ui, "unit interval")
        if self.step <= 0 or self.ui <= 0:
            raise ModelError("time step and unit interval must be positive")
        self.sensitivity_mv = finite_number(self.sensitivity_mv, "sampler sensitivity")
        if self.sensitivity_mv < 0:
            raise ModelError("sampler sensitivity cannot be negative")
        self.offset_mv = tuple(finite_vector(numpy.atleast_1d(self.offset_mv), "sampler offset", 1))
        self.skew = finite_number(self.skew, "clock-path skew")
        self.deskew = finite_vector(self.deskew, "deskew delays")
        if not isinstance(self.victim, Edges):
            raise ModelError("the victim needs rising and falling edge responses")

        length = self.victim.rise.size
        if (length - 1) * self.step < 2 * self.ui:
            raise ModelError(f"edge records of {(length - 1) * self.step:.3g} s are shorter than two UI")
        low, high = self.victim.rise[0], self.victim.fall[0]
        swing = high - low
        if swing <= 0:
            raise ModelError(f"the victim's high level {high:.4g} V is not above its low level {low:.4g} V")
        self.settled(self.victim, "victim", swing)

        # imported here, since model.ripple takes ModelError from this module
        from model import ripple
        ripple.measure(self.victim.rise, self.victim.fall, self.step, self.ui)

        for name, edges in self.neighbours.items():
            if not NAME.match(name) or name == "victim":
                raise ModelError(f"neighbour name {name!r} must be a lower-case word other than victim")
            if not isinstance(edges, Edges) or edges.rise.size != length:
                raise ModelError(f"neighbour {name} needs edge records as long as the victim's")
            self.settled(edges, name, swing)

    @staticmethod
    def settled(edges, name, swing):
        """Each edge must end where the other one starts."""
        limit = LEVEL_TOLERANCE * swing
        for end, start, what in ((edges.rise[-1], edges.fall[0], "rising"), (edges.fall[-1], edges.rise[0], "falling")):
            if abs(end - start) > limit:
                raise ModelError(f"{name}'s {what} edge ends at {end:.4g} V, not at the other edge's"
                                 f" starting level {start:.4g} V: the record is too short or not steady")


# ---------------------------------------------------------------------------
# Text file
# ---------------------------------------------------------------------------
def load(path):
    """Inputs read from the text file described above."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read model inputs {path}: {error.strerror}") from None

    values, columns, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if columns is not None:
            if len(words) != len(columns):
                raise ModelError(f"{path}:{number}: {len(words)} numbers under {len(columns)} columns")
            rows.append([finite_number(word, f"{path}:{number}") for word in words])
            continue
        key, rest = words[0], words[1:]
        if key == "columns":
            columns = rest
        elif key not in KEYS:
            raise ModelError(f"{path}:{number}: unknown key {key}")
        elif key in values:
            raise ModelError(f"{path}:{number}: {key} given twice")
        elif not rest:
            raise ModelError(f"{path}:{number}: {key} has no value")
        else:
            values[key] = rest

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if columns is None or not rows:
        raise ModelError(f"{path}: no response table")
    for key in SCALARS + ("corner",):
        if len(values[key]) != 1:
            raise ModelError(f"{path}: {key} takes one value")

    table = numpy.array(rows)
    responses = table_edges(columns, table, path)
    step = uniform_step(table[:, 0], path)
    return Inputs(step=step,
                  ui=finite_number(values["ui_s"][0], "ui_s"),
                  victim=responses.pop("victim"),
                  neighbours=responses,
                  offset_mv=tuple(finite_number(value, "offset_mv") for value in values["offset_mv"]),
                  sensitivity_mv=finite_number(values["sensitivity_mv"][0], "sensitivity_mv"),
                  skew=finite_number(values["skew_s"][0], "skew_s"),
                  deskew=[finite_number(value, "deskew_s") for value in values["deskew_s"]],
                  corner=values["corner"][0])


def table_edges(columns, table, path):
    if columns[:3] != ["time_s", "victim_rise_v", "victim_fall_v"]:
        raise ModelError(f"{path}: columns must begin time_s victim_rise_v victim_fall_v")
    if len(columns) % 2 == 0:
        raise ModelError(f"{path}: every response needs a rise and a fall column")
    responses = {}
    for index in range(1, len(columns), 2):
        rise, fall = columns[index], columns[index + 1]
        name = rise[:-len("_rise_v")]
        if not rise.endswith("_rise_v") or fall != f"{name}_fall_v" or not NAME.match(name):
            raise ModelError(f"{path}: columns {rise} {fall} are not NAME_rise_v NAME_fall_v")
        if name in responses:
            raise ModelError(f"{path}: {name} has two pairs of columns")
        responses[name] = Edges(table[:, index], table[:, index + 1])
    return responses


def uniform_step(time, path):
    if time.size < 2:
        raise ModelError(f"{path}: the table has fewer than two rows")
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or numpy.any(numpy.abs(steps - step) > STEP_TOLERANCE * step):
        raise ModelError(f"{path}: time_s is not on a uniform rising step")
    if abs(time[0]) > STEP_TOLERANCE * step:
        raise ModelError(f"{path}: time_s starts at {time[0]:.4g} s, not at the launch (0)")
    return float(step)


def save(path, inputs):
    """Writes inputs in the format that load() reads."""
    names = list(inputs.neighbours)
    lines = [f"{'corner':<15} {inputs.corner or '-'}",
             f"{'ui_s':<15} {inputs.ui:.12e}",
             f"{'offset_mv':<15} " + " ".join(f"{value:.6f}" for value in inputs.offset_mv),
             f"{'sensitivity_mv':<15} {inputs.sensitivity_mv:.6f}",
             f"{'skew_s':<15} {inputs.skew:.12e}",
             f"{'deskew_s':<15} " + " ".join(f"{value:.12e}" for value in inputs.deskew),
             f"{'columns':<15} time_s victim_rise_v victim_fall_v"
             + "".join(f" {name}_rise_v {name}_fall_v" for name in names)]
    series = [inputs.victim.rise, inputs.victim.fall]
    for name in names:
        series += [inputs.neighbours[name].rise, inputs.neighbours[name].fall]
    time = numpy.arange(inputs.victim.rise.size) * inputs.step
    for index, moment in enumerate(time):
        lines.append(f"{moment:.12e} " + " ".join(f"{values[index]:+.12e}" for values in series))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
