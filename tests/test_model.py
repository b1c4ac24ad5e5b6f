# ---------------------------------------------------------------------------
# test_model.py    peak-distortion model against known answers
# ---------------------------------------------------------------------------
import itertools
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import model  # noqa: E402
from model import budget, superposition  # noqa: E402
from model.inputs import Edges, Inputs, ModelError  # noqa: E402

UI     = 250e-12
STEP   = 1e-12
SWING  = 0.4
RECORD = 5e-9
DESKEW = numpy.arange(64) * 8e-12


def grid(record=RECORD, step=STEP):
    return numpy.arange(int(round(record / step)) + 1) * step


def exponential(tau, record=RECORD):
    """Fraction of a first-order edge completed at each grid time."""
    return 1 - numpy.exp(-grid(record) / tau)


def edges(rise, fall, swing=SWING):
    """Victim edges from the completed fractions of a rise and a fall."""
    return Edges(-swing / 2 + swing * rise, swing / 2 - swing * fall)


def inputs(victim, neighbours=None, offset_mv=(0.0,), sensitivity_mv=0.0, skew=0.0, deskew=DESKEW, step=STEP):
    return Inputs(step=step, ui=UI, victim=victim, neighbours=neighbours or {}, offset_mv=offset_mv,
                  sensitivity_mv=sensitivity_mv, skew=skew, deskew=deskew, corner="tt")


def rc(tau=UI / 2, **options):
    fraction = exponential(tau)
    return inputs(edges(fraction, fraction), **options)


def ideal(**options):
    """Edges that complete within one grid step."""
    fraction = numpy.minimum(grid() / STEP, 1.0)
    return inputs(edges(fraction, fraction), **options)


def bump(height, centre=300e-12, width=30e-12, record=RECORD):
    """Crosstalk of one edge: a Gaussian bump that returns to zero."""
    return height * numpy.exp(-((grid(record) - centre) / width) ** 2)


def prbs(periods):
    return numpy.tile(measure.prbs7(), periods)


# ---------------------------------------------------------------------------
# Worst-case eye of a linear channel
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [UI / 2, UI / 3])
def test_rc_eye_is_main_cursor_less_the_isi(tau):
    found = model.eye(rc(tau))

    # the best time is the end of the bit; every post-cursor is positive there
    x = math.exp(-UI / tau)
    assert found["height"] == pytest.approx(SWING * (1 - 2 * x), abs=1e-6)
    assert found["lowest"]["time"] == pytest.approx(UI, abs=STEP)

    # opening from the crossing after long zeros to that of a lone one
    assert found["width"] == pytest.approx(1 + tau / UI * math.log(1 - x), abs=1e-3)


def test_linear_worst_case_sums_cursor_magnitudes():
    time = grid()
    fraction = 1 - numpy.exp(-time / 150e-12) * numpy.cos(2 * numpy.pi * time / 400e-12)
    channel = inputs(edges(fraction, fraction))
    response = superposition.Response(channel.victim, STEP)
    moments = numpy.array([180e-12, 230e-12, 290e-12])
    worst = superposition.worst_case(channel, moments)

    # the ringing leaves cursors of both signs
    for index, moment in enumerate(moments):
        cursors = response.pulse_at(moment - numpy.arange(-25, 3) * UI, UI)
        main, others = cursors[25], numpy.delete(cursors, 25)
        assert (others > 1e-3).any() and (others < -1e-3).any()
        assert worst["top"][index] == pytest.approx(-SWING / 2 + main + others[others < 0].sum(), abs=1e-9)
        assert worst["bottom"][index] == pytest.approx(-SWING / 2 + others[others > 0].sum(), abs=1e-9)
        assert worst["top"][index] - worst["bottom"][index] == pytest.approx(main - numpy.abs(others).sum(),
                                                                            abs=1e-9)


# ---------------------------------------------------------------------------
# Unequal rising and falling edges
# ---------------------------------------------------------------------------
def ramp(duration, record=RECORD):
    return numpy.minimum(grid(record) / duration, 1.0)


@pytest.mark.parametrize("rise, fall", [(1.6 * UI, 1.2 * UI), (1.2 * UI, 1.6 * UI)])
def test_unequal_ramps_give_the_worst_levels_in_closed_form(rise, fall):
    """At one UI after its launch an edge has come UI / duration of the way, and the one before has settled."""
    worst = superposition.worst_case(inputs(edges(ramp(rise), ramp(fall))), numpy.array([UI]))
    assert worst["top"][0] == pytest.approx(-SWING / 2 + SWING * UI / rise, abs=1e-9)
    assert worst["bottom"][0] == pytest.approx(SWING / 2 - SWING * UI / fall, abs=1e-9)

    # the middle moves towards the level of the slower edge's start
    middle = (worst["top"][0] + worst["bottom"][0]) / 2
    assert middle == pytest.approx(SWING / 2 * (UI / rise - UI / fall), abs=1e-9)
    assert (middle < 0) == (rise > fall)


def test_slow_rise_lowers_the_eye_and_the_mirror_raises_it():
    slow, fast = exponential(0.5 * UI), exponential(0.3 * UI)
    downward = model.eye(inputs(edges(slow, fast)))
    upward = model.eye(inputs(edges(fast, slow)))
    worst = [found["worst"] for found in (downward, upward)]
    index = [found["lowest"]["best"] for found in (downward, upward)]
    middles = [(entry["top"][at] + entry["bottom"][at]) / 2 for entry, at in zip(worst, index)]
    assert middles[0] < -5e-3
    assert middles[1] == pytest.approx(-middles[0], abs=1e-9)
    assert upward["height"] == pytest.approx(downward["height"], abs=1e-9)

    # an opening between the all-slow and the all-fast linear eyes, though the
    # zero threshold now sits off its middle
    openings = [numpy.max(found["worst"]["top"] - found["worst"]["bottom"])
                for found in (model.eye(inputs(edges(slow, slow))), downward, model.eye(inputs(edges(fast, fast))))]
    assert openings[0] + 1e-3 < openings[1] < openings[2] - 1e-3


def brute_force(response, moment, first, count, decided=None):
    """Extremes of the superposed waveform at moment over every pattern of count bits."""
    lowest, highest = {0: numpy.inf, 1: numpy.inf}, {0: -numpy.inf, 1: -numpy.inf}
    launches = (first + numpy.arange(count)) * UI
    for bits in itertools.product((0, 1), repeat=count):
        value = superposition.waveform(response, numpy.array(bits), launches, numpy.array([moment]))[0]
        key = bits[-first] if decided is not None else 0
        lowest[key] = min(lowest[key], value)
        highest[key] = max(highest[key], value)
    return lowest, highest


def test_trellis_bounds_every_pattern_of_the_superposition():
    record = 1.9e-9
    time = grid(record)
    rise = 1 - numpy.exp(-time / 70e-12) * (1 + 0.3 * numpy.sin(time / 50e-12))
    fall = 1 - numpy.exp(-time / 40e-12)
    aggressor = Edges(bump(0.01, 260e-12, 40e-12, record), -bump(0.004, 320e-12, 60e-12, record))
    channel = inputs(edges(rise, fall), neighbours={"above": aggressor}, deskew=DESKEW, step=STEP)
    victim, neighbours = superposition.responses(channel)
    for moment in (150e-12, 240e-12, 330e-12):
        worst = superposition.worst_case(channel, numpy.array([moment]))

        # victim bits from eight UI before the decided one to the one after it
        lowest, highest = brute_force(victim, moment, -8, 11, decided=True)
        assert worst["victim_top"][0] == pytest.approx(lowest[1], abs=1e-12)
        assert worst["victim_bottom"][0] == pytest.approx(highest[0], abs=1e-12)

        low, high = brute_force(neighbours["above"], moment, -8, 11)
        assert worst["crosstalk"]["above"][0][0] == pytest.approx(low[0], abs=1e-12)
        assert worst["crosstalk"]["above"][1][0] == pytest.approx(high[0], abs=1e-12)
        assert worst["top"][0] == pytest.approx(lowest[1] + low[0], abs=1e-12)


@pytest.mark.parametrize("value, largest", [(1, False), (0, True), (0, False), (1, True)])
def test_trellis_returns_the_pattern_of_its_extreme(value, largest):
    pulse = numpy.array([[0.01, -0.03, 0.2, 0.05]])
    even = numpy.array([[-0.02, 0.02, -0.04, 0.01]])

    # the bit ahead of the first column is free
    def level(pattern):
        return sum(pattern[k + 1] * pulse[0, k] + (pattern[k + 1] ^ pattern[k]) * even[0, k] for k in range(4))

    best, bits = superposition.extreme(pulse, even, decided=2, value=value, largest=largest, patterns=True)
    pick = max if largest else min
    expected = pick(level(pattern) for pattern in itertools.product((0, 1), repeat=5) if pattern[3] == value)
    assert best[0] == pytest.approx(expected, abs=1e-15)
    assert bits[0, 2] == value
    assert pick(level((previous,) + tuple(bits[0])) for previous in (0, 1)) == pytest.approx(expected, abs=1e-15)


# ---------------------------------------------------------------------------
# Superposed waveform against a direct simulation
# ---------------------------------------------------------------------------
def ramp_rc_edge(tau, edge, record=RECORD):
    """Fraction of the RC output's swing after an input ramp of length edge."""
    def ramp_response(time):
        return numpy.where(time > 0, time - tau * (1 - numpy.exp(-numpy.maximum(time, 0) / tau)), 0.0) / edge

    return ramp_response(grid(record)) - ramp_response(grid(record) - edge)


def direct_rc(bits, tau, edge, step, count):
    """Exact steps of tau dy/dt = x - y for a linear-ramped NRZ input x."""
    time = numpy.arange(count) * step
    level = SWING * (numpy.asarray(bits) - 0.5)
    index = numpy.minimum((time // UI).astype(int), len(bits) - 1)
    into = time - index * UI
    previous = level[numpy.maximum(index - 1, 0)]
    drive = numpy.where(into < edge, previous + (level[index] - previous) * into / edge, level[index])
    output = numpy.empty(count)
    output[0] = level[0]
    decay = math.exp(-step / tau)
    for n in range(1, count):
        slope = (drive[n] - drive[n - 1]) / step
        output[n] = drive[n] + (output[n - 1] - drive[n - 1]) * decay - slope * tau * (1 - decay)
    return time, output


def test_superposition_equals_direct_simulation_of_a_random_pattern():
    tau, edge = 90e-12, 40e-12
    fraction = ramp_rc_edge(tau, edge)
    channel = inputs(edges(fraction, fraction))
    bits = numpy.random.default_rng(11).integers(0, 2, 160)
    time, direct = direct_rc(bits, tau, edge, STEP, 160 * int(round(UI / STEP)))
    response = superposition.Response(channel.victim, STEP)
    superposed = superposition.waveform(response, bits, numpy.arange(160) * UI, time)
    assert numpy.max(numpy.abs(superposed - direct)) < 1e-9
    assert numpy.ptp(direct) > 0.9 * SWING


def test_record_residue_does_not_drift_the_level():
    fraction = exponential(UI / 3)
    victim = Edges(-SWING / 2 + SWING * fraction + 0.004 * fraction, SWING / 2 - SWING * fraction + 0.004 * fraction)
    response = superposition.Response(inputs(victim).victim, STEP)
    bits = numpy.tile([0, 1], 500)
    time = numpy.arange(990, 1000) * UI + UI / 2
    voltage = superposition.waveform(response, bits, numpy.arange(1000) * UI, time)

    # each transition would otherwise leave 4 mV behind, 80 mV over the record
    assert voltage.max() + voltage.min() == pytest.approx(0.0, abs=1e-3)


# ---------------------------------------------------------------------------
# Offset, sensitivity and crosstalk
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_offset_closes_a_symmetric_eye_by_twice_itself(offset):
    centred = model.eye(rc())
    moved = model.eye(rc(offset_mv=(offset,)))
    assert centred["height"] - moved["height"] == pytest.approx(2e-3 * abs(offset), abs=1e-9)
    assert moved["width"] < centred["width"] - 0.005


def test_sensitivity_closes_the_eye_by_itself():
    assert model.eye(rc())["height"] - model.eye(rc(sensitivity_mv=8.0))["height"] == pytest.approx(8e-3, abs=1e-9)


@pytest.mark.parametrize("offset, worst", [(2.0, 9.0), (-2.0, -9.0)])
def test_idle_offset_is_taken_with_either_sign(offset, worst):
    assert model.eye(rc())["height"] - model.eye(rc(), idle_offset_mv=7.0)["height"] == pytest.approx(14e-3, abs=1e-9)
    moved = model.eye(rc(offset_mv=(offset,)), idle_offset_mv=7.0)
    assert moved["height"] == pytest.approx(model.eye(rc(offset_mv=(worst,)))["height"], abs=1e-9)
    assert moved["lowest"]["threshold"] == pytest.approx(1e-3 * worst)


@pytest.mark.parametrize("offsets", [(3.0, -3.0), (-3.0, 3.0)])
def test_worst_offset_is_the_one_away_from_a_lowered_eye(offsets):
    slow_rise = edges(exponential(0.5 * UI), exponential(0.3 * UI))
    both = model.eye(inputs(slow_rise, offset_mv=offsets))
    assert both["height"] == pytest.approx(model.eye(inputs(slow_rise, offset_mv=(3.0,)))["height"], abs=1e-12)
    assert both["height"] < model.eye(inputs(slow_rise, offset_mv=(-3.0,)))["height"] - 1e-3
    assert both["lowest"]["threshold"] == pytest.approx(3e-3)


@pytest.mark.parametrize("above, below", [(0.006, 0.002), (0.002, 0.006)])
def test_neighbours_crosstalk_adds_its_peaks(above, below):
    victim = ideal()
    neighbours = {"above": Edges(bump(above), -bump(above)), "below": Edges(bump(below), -bump(below))}
    quiet = superposition.worst_case(victim, numpy.array([300e-12]))
    noisy = superposition.worst_case(inputs(victim.victim, neighbours), numpy.array([300e-12]))
    assert quiet["top"][0] - noisy["top"][0] == pytest.approx(above + below, abs=1e-9)
    assert noisy["bottom"][0] - quiet["bottom"][0] == pytest.approx(above + below, abs=1e-9)


@pytest.mark.parametrize("rising, falling", [(0.006, 0.002), (0.002, 0.006)])
def test_unequal_crosstalk_edges_close_each_level_by_their_own_edge(rising, falling):
    """A falling neighbour pulls the worst one down; a rising one pushes the worst zero up."""
    victim = ideal()
    neighbours = {"above": Edges(bump(rising), -bump(falling))}
    quiet = superposition.worst_case(victim, numpy.array([300e-12]))
    noisy = superposition.worst_case(inputs(victim.victim, neighbours), numpy.array([300e-12]))
    assert quiet["top"][0] - noisy["top"][0] == pytest.approx(falling, abs=1e-9)
    assert noisy["bottom"][0] - quiet["bottom"][0] == pytest.approx(rising, abs=1e-9)


# ---------------------------------------------------------------------------
# Bathtub and budgets
# ---------------------------------------------------------------------------
def test_q_at_the_target_rate():
    q = budget.q_of(1e-15)
    assert q == pytest.approx(7.941, abs=1e-3)
    assert float(budget.tail(q)) == pytest.approx(1e-15, rel=1e-9)


@pytest.mark.parametrize("jitter", [1.0, 2.0, 3.0])
def test_bathtub_of_an_open_eye_closes_by_two_q_sigma(jitter):
    channel = ideal()
    found = model.eye(channel, jitter_ps=jitter)
    assert found["width"] == pytest.approx(1.0, abs=1e-6)
    curve = model.bathtub(channel, found, noise_mv=0.0, jitter_ps=jitter)
    closure = 2 * budget.q_of(1e-15) * jitter * 1e-12 / UI
    assert curve["width"] == pytest.approx(1 - closure, abs=0.001)

    # the ideal edges cross half a grid step after each boundary
    reach = budget.q_of(1e-15) * jitter * 1e-12
    assert curve["edges"][0] == pytest.approx(STEP / 2 + reach, abs=0.1e-12)
    assert curve["edges"][1] == pytest.approx(UI + STEP / 2 - reach, abs=0.1e-12)


def test_noise_narrows_the_bathtub_of_a_sloped_eye():
    quiet = model.budgets(rc(), noise_mv=0.0, jitter_ps=1.0)
    noisy = model.budgets(rc(), noise_mv=3.0, jitter_ps=1.0)
    assert noisy["bathtub"]["width"] < quiet["bathtub"]["width"] - 0.005


@pytest.mark.parametrize("offsets", [(4.0, -1.0), (-1.0, 4.0), (-4.0, 1.0), (1.0, -4.0)])
def test_bathtub_takes_the_narrowest_threshold(offsets):
    large = max(offsets, key=abs)
    both = model.budgets(rc(offset_mv=offsets), noise_mv=1.0, jitter_ps=1.0)
    alone = model.budgets(rc(offset_mv=(large,)), noise_mv=1.0, jitter_ps=1.0)
    assert both["bathtub"]["width"] == pytest.approx(alone["bathtub"]["width"], abs=1e-12)
    assert both["bathtub"]["threshold"] == pytest.approx(1e-3 * large)


def test_budget_items_add_up():
    neighbours = {"above": Edges(bump(0.004), -bump(0.003)), "below": Edges(bump(0.002), -bump(0.002))}
    channel = rc(neighbours=neighbours, offset_mv=(1.5, -0.5), sensitivity_mv=10.0)
    result = model.budgets(channel, noise_mv=1.5, jitter_ps=1.0, idle_offset_mv=7.0,
                          allowances={"Transmit duty-cycle error": 0.04, "Sampler aperture": 0.08})
    voltage = [value for _, value, _ in result["voltage"]]
    assert voltage[0] - voltage[1] - voltage[2] - voltage[3] == pytest.approx(voltage[4], abs=1e-9)
    assert voltage[4] - voltage[5] - voltage[6] == pytest.approx(voltage[7], abs=1e-9)
    assert voltage[7] == pytest.approx(result["figures"]["eye_height_mv"], abs=1e-9)
    assert voltage[8] == pytest.approx(2 * budget.q_of(1e-15) * 1.5, abs=1e-9)
    assert result["figures"]["eye_height_mv"] == pytest.approx(1e3 * model.eye(channel, 7.0)["height"], abs=1e-6)

    timing = [value for _, value, _ in result["timing"]]
    assert timing[0] - timing[1] == pytest.approx(timing[2], abs=1e-12)
    assert timing[2] - sum(timing[3:-1]) == pytest.approx(timing[-1], abs=1e-12)
    assert timing[3] == pytest.approx(8e-12 / UI, abs=1e-12)
    assert result["figures"]["timing_margin_ui"] == timing[-1]

    text = model.budget_text(result, "tt")
    assert "1.5 mV rms" in text and "1 ps rms" in text and "estimate" in text


@pytest.mark.parametrize("steps", [(8e-12, 12e-12), (12e-12, 8e-12)])
def test_quantisation_charges_the_largest_step(steps):
    deskew = numpy.concatenate([[0.0], numpy.cumsum(numpy.resize(steps, 63))])
    result = model.budgets(rc(deskew=deskew), noise_mv=1.0, jitter_ps=1.0)
    assert result["timing"][3][1] == pytest.approx(12e-12 / UI, abs=1e-12)


def test_short_deskew_range_charges_its_distance_from_the_centre():
    centre = model.eye(rc())["narrowest"]["centre"]
    deskew = numpy.arange(4) * 2e-12
    result = model.budgets(rc(deskew=deskew, skew=centre + 50e-12), noise_mv=1.0, jitter_ps=1.0)
    assert result["code"] == 0
    assert result["timing"][3][1] == pytest.approx(100e-12 / UI, abs=1e-9)


def test_code_margins_follow_the_sampling_time_of_each_code():
    level = model.eye(rc())["lowest"]
    centre, best = level["centre"], level["time"]
    margins = model.code_margins(rc(skew=centre - 20 * 8e-12 + UI))

    # code 20 samples at the middle of the opening, which for an RC eye lies
    # ahead of the best time, so the largest margins come six codes later
    found = model.eye(rc())
    assert margins[20] == pytest.approx(numpy.interp(centre, found["times"], level["margin"]), abs=1e-9)
    later = [20 + round((best - centre) / 8e-12), 20 + round((best - centre + UI) / 8e-12)]
    assert later == [26, 57]
    assert set(numpy.argsort(margins)[-2:]) == set(later)
    assert (margins < 0).any()


def test_bathtub_plot_is_written(tmp_path):
    result = model.budgets(rc(), noise_mv=1.0, jitter_ps=1.0)
    model.plot_bathtub(result, tmp_path / "bathtub.png", "long route, tt, model")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


# ---------------------------------------------------------------------------
# Equal-stimulus comparison
# ---------------------------------------------------------------------------
def test_predicted_prbs_eye_meets_the_worst_case():
    bits = prbs(3)
    result = model.compare(rc(), bits, 1e-9)
    x = math.exp(-2)
    assert result["eye"]["height"] == pytest.approx(SWING * (1 - 2 * x), abs=1e-3)
    assert result["eye"]["width"] == pytest.approx(1 + 0.5 * math.log(1 - x), abs=0.01)


def test_prediction_carries_each_neighbour_on_its_own_launch():
    neighbours = {"above": Edges(bump(0.006), -bump(0.006)), "below": Edges(bump(0.002), -bump(0.002))}
    channel = ideal(neighbours=neighbours)
    times = numpy.array([3, 4, 5, 6]) * UI + 300e-12
    victim = numpy.ones(12, dtype=int)
    aggressor = numpy.array([0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0])
    steady = numpy.zeros(12, dtype=int)
    voltage = model.predict(channel, victim, 0.0, times, {"above": aggressor, "below": steady})
    assert voltage == pytest.approx(SWING / 2 + numpy.array([0.006, -0.006, 0.006, 0.0]), abs=1e-9)

    # the same neighbour launched one UI later moves its bumps one UI later
    later = model.predict(channel, victim, 0.0, times + UI, {"above": aggressor, "below": steady},
                          {"above": UI, "below": 0.0})
    assert later == pytest.approx(voltage, abs=1e-9)


def test_prediction_needs_every_neighbour():
    channel = ideal(neighbours={"above": Edges(bump(0.006), -bump(0.006))})
    with pytest.raises(ModelError):
        model.predict(channel, [0, 1, 0], 0.0, numpy.array([1e-10]), {})
    with pytest.raises(ModelError):
        model.predict(channel, [0, 1, 0], 0.0, numpy.array([1e-10]), {"above": [0, 1, 0], "below": [1, 0, 1]})


@pytest.mark.parametrize("model_figure, transistors, expected", [(180.0, 200.0, 10.0), (220.0, 200.0, 10.0),
                                                                 (0.55, 0.5, 10.0), (0.25, 0.5, 50.0)])
def test_disagreement_is_relative_to_the_transistors(model_figure, transistors, expected):
    assert model.disagreement_pct(model_figure, transistors) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("transistors", [0.0, -5.0, float("nan")])
def test_disagreement_needs_an_open_transistor_eye(transistors):
    with pytest.raises(ModelError):
        model.disagreement_pct(100.0, transistors)


# ---------------------------------------------------------------------------
# Input file
# ---------------------------------------------------------------------------
def written(tmp_path, channel=None):
    channel = channel or rc(neighbours={"above": Edges(bump(0.004), -bump(0.003))}, offset_mv=(1.2, -0.8),
                            sensitivity_mv=10.0, skew=131e-12)
    path = tmp_path / "inputs.txt"
    model.save(path, channel)
    return path, channel


def test_inputs_survive_the_file(tmp_path):
    path, channel = written(tmp_path)
    loaded = model.load(path)
    assert loaded.step == pytest.approx(STEP, rel=1e-9)
    assert loaded.offset_mv == (1.2, -0.8)
    assert loaded.sensitivity_mv == 10.0 and loaded.skew == pytest.approx(131e-12)
    assert loaded.deskew == pytest.approx(DESKEW, abs=1e-20)
    assert loaded.victim.fall == pytest.approx(channel.victim.fall, abs=1e-12)
    assert list(loaded.neighbours) == ["above"]
    assert model.eye(loaded)["height"] == pytest.approx(model.eye(channel)["height"], abs=1e-9)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new", [
    ("sensitivity_mv", "# sensitivity_mv"),
    ("skew_s ", "skew_s 1e-10 "),
    ("sensitivity_mv  10.000000", "sensitivity_mv  ten"),
    ("offset_mv", "offset_mv nan"),
    ("columns         time_s victim_rise_v victim_fall_v", "columns time_s victim_fall_v victim_rise_v"),
    (" above_fall_v", " above_full_v"),
    ("1.000000000000e-12 ", "1.500000000000e-12 "),
    ("corner", "corner tt\ncorner"),
    ("corner", "colour blue\ncorner"),
])
def test_garbled_file_fails(tmp_path, old, new):
    path, _ = written(tmp_path)
    edit(path, old, new)
    with pytest.raises(ModelError):
        model.load(path)


def test_truncated_table_fails(tmp_path):
    path, _ = written(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(ModelError):
        model.load(path)


def test_unsettled_record_fails():
    fraction = exponential(UI)
    short = grid(0.75e-9).size
    with pytest.raises(ModelError):
        inputs(Edges(-SWING / 2 + SWING * fraction[:short], SWING / 2 - SWING * fraction[:short]))


def test_inverted_levels_fail():
    fraction = exponential(UI / 2)
    with pytest.raises(ModelError):
        inputs(Edges(SWING / 2 - SWING * fraction, -SWING / 2 + SWING * fraction))


@pytest.mark.parametrize("bits, launches", [([0, 2, 1], [0, UI, 2 * UI]), ([0, 1, 1], [0, UI]),
                                            ([0, 1, 1], [0, UI, UI])])
def test_bad_sequences_fail(bits, launches):
    response = superposition.Response(rc().victim, STEP)
    with pytest.raises(ModelError):
        superposition.waveform(response, numpy.array(bits), numpy.array(launches), numpy.array([0.0]))


# ---------------------------------------------------------------------------
# Select ripple at the clock crossings
# ---------------------------------------------------------------------------
# A first-order channel (tau = UI / 3) driven by ideal steps LEAD after each
# launch, and the select's ripple on every steady level: a dip at the
# boundary's crossing and a sag over the rest of the bit, both as fractions
# of the half swing and deeper in the even half. The profile is quiet from
# 205 ps to 230 ps after a crossing.
LEAD    = 1.5 * UI
TAU     = UI / 3
DIP     = {0: 0.45, 1: 0.35}
SAG     = {0: 0.15, 1: 0.10}
CROSS   = TAU * math.log(2)     # a settled step crosses zero this long after it starts
TAPER   = 10e-12


def raised_cosine(time, centre, width):
    inside = numpy.abs(time - centre) < width / 2
    return numpy.where(inside, (1 + numpy.cos(2 * numpy.pi * (time - centre) / width)) / 2, 0.0)


def plateau(time, start, stop):
    """One from start to stop, with cosine tapers of TAPER outside them."""
    rising = raised_cosine(time, start, 2 * TAPER) * (time < start)
    falling = raised_cosine(time, stop, 2 * TAPER) * (time > stop)
    return numpy.where((time >= start) & (time <= stop), 1.0, rising + falling)


def ripple_shape(delay, half, dip=DIP):
    """Fraction of the level that boundary k adds delay after its crossing, in half k mod 2."""
    return -dip[half] * raised_cosine(delay, 0.0, 40e-12) - SAG[half] * plateau(delay, 60e-12, 195e-12)


def true_wave(bits, times, parity=0, first=0, dip=DIP, phase=0.0, sign=1.0):
    """The channel's waveform for bits (boundary k = first + index launched at k UI), held before and after.

    parity is the half of the clock period of boundary 0. dip, phase and sign
    move the ripple of the falling records away from the level-following one.
    """
    bits = numpy.asarray(bits)
    times = numpy.asarray(times, dtype=float)
    voltage = numpy.full(times.shape, SWING * (bits[0] - 0.5))
    for index in range(1, bits.size):
        since = numpy.maximum(times - (first + index) * UI - LEAD, 0.0)
        voltage = voltage + SWING * (bits[index] - bits[index - 1]) * (1 - numpy.exp(-since / TAU))

    # ripple of every boundary within reach, the bits held beyond the sequence
    lowest = int(numpy.floor(numpy.min(times) / UI)) - 3
    highest = int(numpy.ceil(numpy.max(times) / UI)) + 1
    for boundary in range(lowest, highest + 1):
        index = min(max(boundary - first, 0), bits.size - 1)
        previous = min(max(boundary - first - 1, 0), bits.size - 1)
        if bits[index] != bits[previous]:
            continue
        level = 2 * bits[index] - 1
        factor = sign if level < 0 else 1.0
        shift = phase if level < 0 else 0.0
        shape = ripple_shape(times - boundary * UI - LEAD - CROSS - shift, (boundary + parity) % 2, dip)
        voltage = voltage + factor * level * SWING / 2 * shape
    return voltage


def rippled(record=16 * UI, **options):
    """Inputs whose records are the channel's rising and falling edge at boundary 0, launched at 0."""
    time = grid(record)
    rise = true_wave([0, 1], time, first=-1)
    fall = true_wave([1, 0], time, first=-1, **options)
    return inputs(Edges(rise, fall))


def worst_by_enumeration(times, before=7, after=2):
    """Worst one and zero of bit 0 at times over every pattern of the bits around it, in both halves."""
    top, bottom = numpy.full(times.shape, numpy.inf), numpy.full(times.shape, -numpy.inf)
    for parity in (0, 1):
        for pattern in itertools.product((0, 1), repeat=before + after):
            for value in (0, 1):
                bits = list(pattern[:before]) + [value] + list(pattern[before:])
                wave = true_wave(bits, times, parity=parity, first=-before)
                if value:
                    top = numpy.minimum(top, wave)
                else:
                    bottom = numpy.maximum(bottom, wave)
    return top, bottom


def opening_of(times, margin):
    best = int(numpy.argmax(margin))
    closed = numpy.nonzero(margin <= 0)[0]
    left, right = closed[closed < best][-1], closed[closed > best][0]
    start = numpy.interp(0.0, [margin[left], margin[left + 1]], [times[left], times[left + 1]])
    stop = numpy.interp(0.0, [margin[right], margin[right - 1]], [times[right], times[right - 1]])
    return 2 * margin[best], (stop - start) / UI


def test_ripple_is_measured_from_the_settled_tails():
    victim, _ = superposition.responses(rippled())
    found = victim.ripple
    phases = numpy.arange(found.fraction.size) * STEP
    expected = sum(ripple_shape(phases - boundary * UI - LEAD - CROSS, boundary % 2) for boundary in range(-2, 3))

    # the window opens where the dip sets in, within a step of its 412.8 ps
    assert (LEAD + CROSS - found.start) % UI == pytest.approx(20e-12, abs=2 * STEP)
    assert found.half_swing == pytest.approx(SWING / 2, abs=1e-4)
    assert found.middle == pytest.approx(0.0, abs=1e-9)
    assert numpy.max(numpy.abs(found.fraction - expected)) < 5e-4

    # boundary 0 crosses in the second UI of the period, and the odd boundaries in the first
    assert (LEAD + CROSS) % (2 * UI) > UI
    assert numpy.min(found.fraction[250:]) == pytest.approx(-DIP[0], abs=1e-3)
    assert numpy.min(found.fraction[:250]) == pytest.approx(-DIP[1], abs=1e-3)

    # the ripple leaves the records, so the edges are the channel's own
    assert victim.swing == pytest.approx(SWING, abs=2e-4)
    assert victim.odd_at(LEAD + CROSS) == pytest.approx(SWING / 2, abs=1e-4)
    assert numpy.max(numpy.abs(victim.even)) < 1e-9


def test_worst_case_eye_with_ripple_matches_every_pattern():
    channel = rippled()
    found = model.eye(channel)

    # phases on the records' own 1 ps grid, where no interpolation enters
    chosen = numpy.nonzero(numpy.abs(found["times"] / STEP - numpy.round(found["times"] / STEP)) < 1e-6)[0][::2]
    times = found["times"][chosen]
    assert times.size > 200
    top, bottom = worst_by_enumeration(times)
    assert found["worst"]["top"][chosen] == pytest.approx(top, abs=1e-9)
    assert found["worst"]["bottom"][chosen] == pytest.approx(bottom, abs=1e-9)

    # The sag of a steady one sets the height where the next edge starts,
    # below the lone one there, and the ripple never reaches a crossing.
    x = math.exp(-UI / TAU)
    assert SWING / 2 * (1 - SAG[0]) - SWING * x ** 2 < SWING / 2 - SWING * x - 5e-3
    height, width = opening_of(times, numpy.minimum(top, -bottom))
    assert height == pytest.approx(SWING * (1 - SAG[0]) - 2 * SWING * x ** 2, abs=0.1e-3)
    assert width == pytest.approx(1 + TAU / UI * math.log(1 - x), abs=1e-3)
    assert found["height"] == pytest.approx(height, abs=0.1e-3)
    assert found["width"] == pytest.approx(width, abs=1e-3)

    # the budget names what the ripple takes
    result = model.budgets(channel, noise_mv=1.0, jitter_ps=1.0)
    ripple = [value for item, value, _ in result["voltage"] if item.startswith("Select ripple")]
    assert ripple[0] > 5.0


def test_predicted_prbs_eye_with_ripple_is_the_true_one():
    channel = rippled()
    bits = prbs(3)
    result = model.compare(channel, bits, 0.0, start=20 * UI, stop=(bits.size - 2) * UI)
    truth = true_wave(bits, result["time"])
    assert numpy.max(numpy.abs(result["voltage"] - truth)) < 2e-5
    eye = measure.eye(result["time"], truth, 20 * UI, (bits.size - 2) * UI)
    assert result["eye"]["height"] == pytest.approx(eye["height"], abs=0.1e-3)
    assert result["eye"]["width"] == pytest.approx(eye["width"], abs=1e-3)


@pytest.mark.parametrize("wrong", ["sign", "phase", "none"])
def test_ripple_added_back_wrongly_misses_the_true_eye(monkeypatch, wrong):
    """The comparison above is tight enough to catch a ripple added back with the wrong sign or phase, or not at all."""
    bits = prbs(3)
    channel = rippled()
    responses = superposition.responses(channel)
    result = model.compare(channel, bits, 0.0, start=20 * UI, stop=(bits.size - 2) * UI)
    eye = measure.eye(result["time"], true_wave(bits, result["time"]), 20 * UI, (bits.size - 2) * UI)

    # the records keep the right ripple taken out, and only its return is moved
    amplitude = model.ripple.Ripple.amplitude
    moved = {"sign": lambda self, phase: -amplitude(self, phase),
             "phase": lambda self, phase: amplitude(self, numpy.asarray(phase) + UI / 2),
             "none": lambda self, phase: 0.0 * amplitude(self, phase)}[wrong]
    monkeypatch.setattr(superposition, "responses", lambda inputs: responses)
    monkeypatch.setattr(model.ripple.Ripple, "amplitude", moved)
    found = model.compare(channel, bits, 0.0, start=20 * UI, stop=(bits.size - 2) * UI)
    assert abs(found["eye"]["height"] - eye["height"]) > 1e-3 or abs(found["eye"]["width"] - eye["width"]) > 10e-3


@pytest.mark.parametrize("options", [{"sign": -1.0}, {"phase": UI / 2}, {"phase": 30e-12}, {"phase": -40e-12}])
def test_ripple_that_does_not_follow_the_level_fails(options):
    time = grid(16 * UI)
    rise = true_wave([0, 1], time, first=-1)
    fall = true_wave([1, 0], time, first=-1, **options)
    with pytest.raises(ModelError, match="sign or phase"):
        model.ripple.measure(rise, fall, STEP, UI)
    with pytest.raises(ModelError):
        inputs(Edges(rise, fall))


def test_ripple_of_unequal_depth_on_both_levels_passes_within_its_tolerance():
    assert not superposition.responses(rippled(dip={0: 0.45 * 1.1, 1: 0.35 * 1.1}))[0].ripple.none


@pytest.mark.parametrize("record", [3 * UI, 3.9 * UI])
def test_record_too_short_for_a_settled_tail_fails(record):
    with pytest.raises(ModelError, match="too short"):
        rippled(record=record)


def test_tail_that_still_moves_fails():
    time = grid(16 * UI)
    rise = true_wave([0, 1], time, first=-1)
    fall = true_wave([1, 0], time, first=-1)
    late = 0.03 * SWING * raised_cosine(time, time[-1] - UI, 50e-12)
    with pytest.raises(ModelError, match="not settled"):
        inputs(Edges(rise + late, fall))
