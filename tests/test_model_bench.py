# ---------------------------------------------------------------------------
# test_model_bench.py    model bench measurements against known answers
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import model_bench as bench  # noqa: E402
from model.inputs import Edges, Inputs  # noqa: E402

UI   = bench.UI
STEP = 1e-12
VDD  = 1.8


def ramp_edge(time, moment, length, low, high):
    """Linear edge from low to high centred on moment."""
    return low + (high - low) * numpy.clip((time - moment) / length + 0.5, 0.0, 1.0)


def square(time, moments, low, high, length=30e-12):
    """Alternating edges at moments, starting low."""
    wave = numpy.full(time.size, low)
    for index, moment in enumerate(moments):
        before, after = (low, high) if index % 2 == 0 else (high, low)
        wave += ramp_edge(time, moment, length, before, after) - before
    return wave


# ---------------------------------------------------------------------------
# Launch grid
# ---------------------------------------------------------------------------
def test_launches_sit_lead_ahead_of_the_grid():
    moments = 3e-9 + 37e-12 + numpy.array([0, 16, 33, 49]) * UI
    launches, lateness = bench.grid_launches(moments)
    assert launches == pytest.approx(moments - bench.LEAD, abs=1e-15)
    assert lateness == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_lateness_of_one_parity_against_the_common_grid(late):
    moments = 2e-9 + numpy.array([0, 16, 33, 49]) * UI + numpy.array([0, 0, late, late])
    _, lateness = bench.grid_launches(moments)
    assert lateness[2] - lateness[0] == pytest.approx(late, abs=1e-15)
    assert lateness[3] - lateness[1] == pytest.approx(late, abs=1e-15)


# ---------------------------------------------------------------------------
# Victim edge records
# ---------------------------------------------------------------------------
def edge_run(late=0.0, delay=60e-12, tau=80e-12, swing=0.3, record_tail=5e-9):
    """Near and far waveforms of the bench's four edges; the far end is an RC behind a pure delay."""
    start = 10e-9
    moments = start + numpy.cumsum([0] + bench.EDGE_SPACING) * UI + numpy.array([0, 0, late, late])
    time = numpy.arange(0, moments[-1] + record_tail, 0.5e-12)
    near = square(time, moments, -swing / 2, swing / 2)
    far = numpy.full(time.size, -swing / 2)
    for index, moment in enumerate(moments):
        sign = 1 if index % 2 == 0 else -1
        elapsed = numpy.maximum(time - moment - delay, 0.0)
        far += sign * swing * (1 - numpy.exp(-elapsed / tau))
    return time, near, far, moments


def test_victim_records_are_the_far_edge_from_its_launch():
    delay, tau, swing = 60e-12, 80e-12, 0.3
    time, near, far, moments = edge_run(delay=delay, tau=tau, swing=swing)
    edges, duty, near_swing = bench.victim_edges(time, near, far, 5e-9)
    grid = numpy.arange(edges.rise.size) * bench.STEP
    expected = -swing / 2 + swing * (1 - numpy.exp(-numpy.maximum(grid - bench.LEAD - delay, 0) / tau))
    assert numpy.max(numpy.abs(edges.rise - expected)) < 2e-3 * swing
    assert numpy.max(numpy.abs(edges.fall + expected)) < 2e-3 * swing
    assert duty == pytest.approx(0.0, abs=0.1e-12)
    assert near_swing == pytest.approx(swing, abs=1e-6)


@pytest.mark.parametrize("late", [8e-12, -8e-12])
def test_odd_edges_give_the_transmit_duty_error_with_its_sign(late):
    time, near, far, _ = edge_run(late=late)
    _, duty, _ = bench.victim_edges(time, near, far, 5e-9)
    assert duty == pytest.approx(late, abs=0.2e-12)


def test_wrong_odd_bits_leave_the_even_edges_alone():
    time, near, far, moments = edge_run()
    glitch = moments[2] + numpy.array([1, 2]) * UI
    broken = square(time, numpy.sort(numpy.concatenate([moments, glitch])), -0.15, 0.15)
    edges, duty, swing = bench.victim_edges(time, broken, far, 5e-9)
    clean, _, _ = bench.victim_edges(time, near, far, 5e-9)
    assert duty is None
    assert swing == pytest.approx(0.3, abs=1e-6)
    assert numpy.max(numpy.abs(edges.rise - clean.rise)) < 1e-9
    assert bench.allowances(None, 0.0)["Transmit duty-cycle error, budget figure"] == bench.TRANSMIT_DUTY_UI


def test_missing_even_edge_fails():
    time, near, far, _ = edge_run()
    near = numpy.where(time > 12e-9, near[numpy.searchsorted(time, 12e-9)], near)
    with pytest.raises(bench.ModelBenchError):
        bench.victim_edges(time, near, far, 5e-9)


def test_edge_at_the_wrong_spacing_fails():
    time, near, far, moments = edge_run()
    shifted = square(time, moments + numpy.array([0, 3 * UI, 3 * UI, 3 * UI]), -0.15, 0.15)
    with pytest.raises(bench.ModelBenchError):
        bench.victim_edges(time, shifted, far, 5e-9)


def test_record_past_the_run_fails():
    time, near, far, _ = edge_run(record_tail=2e-9)
    with pytest.raises(bench.ModelBenchError):
        bench.victim_edges(time, near, far, 5e-9)


# ---------------------------------------------------------------------------
# Neighbour records
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("height", [0.01, -0.004])
def test_crosstalk_records_start_from_the_victims_level(height):
    time = numpy.arange(0, 12e-9, 0.5e-12)
    moments = numpy.array([1e-9, 1e-9 + bench.RECORD_UI * UI])
    near = square(time, moments, -0.24, 0.24)
    level = -0.13
    far = numpy.full(time.size, level)
    for index, moment in enumerate(moments):
        far += (-1) ** index * height * numpy.exp(-((time - moment - 80e-12) / 30e-12) ** 2)
    edges, swing = bench.neighbour_edges(time, near, far, 0.0)
    assert swing == pytest.approx(0.48, abs=1e-6)
    grid = numpy.arange(edges.rise.size) * bench.STEP
    assert edges.rise[0] == 0.0 and edges.fall[0] == 0.0
    assert grid[numpy.argmax(numpy.abs(edges.rise))] == pytest.approx(bench.LEAD + 80e-12, abs=2e-12)
    assert edges.rise[numpy.argmax(numpy.abs(edges.rise))] == pytest.approx(height, rel=1e-3)
    assert edges.fall[numpy.argmax(numpy.abs(edges.fall))] == pytest.approx(-height, rel=1e-3)


def test_settled_swing_passes_over_boundary_dips():
    time = numpy.arange(0, 10e-9, 1e-12)
    launches = numpy.array([1e-9, 1e-9 + bench.RECORD_UI * UI])
    level = numpy.where((time > launches[0] + bench.LEAD) & (time < launches[1] + bench.LEAD), 0.25, -0.25)
    dips = (time % UI) < 50e-12
    near = numpy.where(dips, 0.6 * level, level)
    assert bench.settled_swing(time, near, launches, [True, False]) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(bench.ModelBenchError):
        bench.settled_swing(time, near, launches, [True, True])


# ---------------------------------------------------------------------------
# Neighbour sources
# ---------------------------------------------------------------------------
def test_neighbour_steps_replace_only_the_stepping_sources():
    lines = bench.neighbour_lines(VDD, {"a": 4})
    sources = [line for line in lines if line.startswith("b")]
    assert [line.split()[0] for line in sources] == ["bndap", "bndan"]
    assert any(line.startswith("vndbp") for line in lines)
    idle = bench.decks.neighbour_drivers("nd", bench.NEIGHBOUR_SEEDS, VDD, 8, 0.0, False)
    assert len(lines) == len(idle)


def test_neighbour_step_keeps_the_lanes_swing():
    line = [line for line in bench.neighbour_lines(VDD, {"b": 4}) if line.startswith("bndbp")][0]
    low = VDD - bench.decks.DRIVER_SWING
    assert f"v={low:.4f}" in line


def test_neighbour_drivers_without_sources_fail(monkeypatch):
    monkeypatch.setattr(bench.decks, "neighbour_drivers", lambda *arguments: ["rndasp ndasp ndaip 50"])
    with pytest.raises(bench.ModelBenchError):
        bench.neighbour_lines(VDD, {"a": 4})


# ---------------------------------------------------------------------------
# Sampler threshold and band
# ---------------------------------------------------------------------------
def test_threshold_of_clean_decisions():
    inputs = numpy.array([-2.0, -1.0, 0.5, 1.5, 3.0]) * 1e-3
    threshold, band = bench.split_threshold(inputs, inputs > 0.1e-3)
    assert threshold == pytest.approx(-0.25e-3)
    assert band == pytest.approx(1.5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_inconsistent_decisions_widen_the_band_in_either_order(order):
    inputs = numpy.array([-2.0, -0.4, 0.3, 2.0])[::order] * 1e-3
    decisions = numpy.array([False, True, False, True])[::order]
    threshold, band = bench.split_threshold(inputs, decisions)
    assert threshold == pytest.approx(-0.05e-3)
    assert band == pytest.approx(0.7e-3)


def test_one_sided_decisions_fail():
    with pytest.raises(bench.ModelBenchError):
        bench.split_threshold([1e-3, 2e-3], [True, True])


def sampler_waveforms(offset, full_scale, reverse=False, odd_offset=None, wrong=False):
    """Ideal samplers on the bench's schedule: clock, input and both outputs on a 5 ps grid."""
    schedule = bench.sampler_schedule()
    count = len(schedule)
    time = numpy.arange(0, bench.CLOCK_START + bench.CHANGE + (count + 1) * bench.CYCLE, 5e-12)
    changes = bench.change_times(count)
    index = numpy.searchsorted(changes, time, side="right")
    values = numpy.array([value for value, _, _ in schedule])
    codes = numpy.array([code for _, code, _ in schedule])
    differential = values[index]
    phase = (time - bench.CLOCK_START) % bench.CYCLE
    clock = numpy.where((phase > 0) & (phase < UI), VDD, 0.0)
    outputs = []
    for sampler, rising in ((offset, True), (odd_offset if odd_offset is not None else offset, False)):
        instants = bench.measure.crossings(time, clock, VDD / 2, rising)
        active = numpy.searchsorted(changes, instants, side="right")
        shift = numpy.sign(codes[active]) * full_scale * (-1 if reverse else 1)
        decided = values[active] > sampler + shift
        if wrong:
            decided = ~decided
        wave = numpy.zeros(time.size)
        for moment, bit in zip(instants, decided):
            wave[time >= moment + 100e-12] = VDD * bit
        outputs.append(wave)
    return time, clock, differential, outputs[0], outputs[1], schedule


def test_sampler_figures_of_ideal_samplers():
    time, clock, differential, even, odd, schedule = sampler_waveforms(1.3e-3, 0.0885, odd_offset=-0.8e-3)
    found = bench.sampler_figures(time, clock, differential, even, odd, schedule, VDD)
    assert found["even"]["offset"] == pytest.approx(1.3e-3, abs=0.13e-3)
    assert found["odd"]["offset"] == pytest.approx(-0.8e-3, abs=0.13e-3)
    for name in ("even", "odd"):
        assert found[name]["band"] <= 0.25e-3
        assert found[name]["plus"] == pytest.approx(0.0885, abs=1.3e-3)
        assert found[name]["minus"] == pytest.approx(0.0885, abs=1.3e-3)


def test_reversed_trim_fails():
    time, clock, differential, even, odd, schedule = sampler_waveforms(0.0, 0.0885, reverse=True)
    with pytest.raises(bench.ModelBenchError):
        bench.sampler_figures(time, clock, differential, even, odd, schedule, VDD)


def test_inverted_sampler_fails():
    time, clock, differential, even, odd, schedule = sampler_waveforms(0.0, 0.0885, wrong=True)
    with pytest.raises(bench.ModelBenchError):
        bench.sampler_figures(time, clock, differential, even, odd, schedule, VDD)


# ---------------------------------------------------------------------------
# Deskew delays
# ---------------------------------------------------------------------------
def test_linear_line_is_exact():
    measured = {code: 1.5e-9 + code * 10.4e-12 for code in bench.LINE_CODES}
    delays, scales = bench.bit_weight_delays(measured)
    assert delays == pytest.approx(1.5e-9 + numpy.arange(64) * 10.4e-12, abs=1e-18)
    assert scales["low_scale"] == pytest.approx(1.0)


def test_measured_codes_are_kept_where_the_halves_meet():
    measured = {code: 1.5e-9 + code * 10e-12 for code in bench.LINE_CODES}
    measured[32] += 5e-12
    measured[63] += 8e-12
    delays, _ = bench.bit_weight_delays(measured)
    for code in (0, 1, 16, 31, 32, 63):
        assert delays[code] == pytest.approx(measured[code], abs=1e-18)
    assert delays[32] - delays[31] == pytest.approx(15e-12, abs=1e-18)


def test_missing_or_shrinking_line_fails():
    measured = {code: 1.5e-9 + code * 10e-12 for code in bench.LINE_CODES}
    with pytest.raises(bench.ModelBenchError):
        bench.bit_weight_delays({code: value for code, value in measured.items() if code != 31})
    measured[4] = measured[0] - 1e-12
    with pytest.raises(bench.ModelBenchError):
        bench.bit_weight_delays(measured)


# ---------------------------------------------------------------------------
# Sampling clock
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("late", [7e-12, -7e-12])
def test_falling_lateness_with_its_sign(late):
    time = numpy.arange(0, 20e-9, 1e-12)
    rises = 113e-12 + numpy.arange(40) * 2 * UI
    moments = numpy.sort(numpy.concatenate([rises, rises + UI + late]))
    clock = square(time, moments, 0.0, VDD)
    assert bench.falling_lateness(time, clock, VDD, 1e-9) == pytest.approx(late, abs=0.05e-12)


def ramp_inputs(delay=40e-12, length=60e-12, swing=0.4, **options):
    grid = numpy.arange(int(round(4e-9 / STEP)) + 1) * STEP
    fraction = numpy.clip((grid - delay) / length, 0.0, 1.0)
    values = dict(step=STEP, ui=UI, victim=Edges(-swing / 2 + swing * fraction, swing / 2 - swing * fraction),
                  neighbours={}, offset_mv=(0.0,), sensitivity_mv=0.0, skew=0.0,
                  deskew=1.5e-9 + numpy.arange(64) * 10e-12, corner="tt")
    values.update(options)
    return Inputs(**values)


@pytest.mark.parametrize("delay", [40e-12, 190e-12])
def test_clock_pattern_centre_of_a_ramp(delay):
    # crossings lie half the ramp after its start, the centre half a UI later
    centre = bench.clock_pattern_centre(ramp_inputs(delay=delay))
    assert centre == pytest.approx((delay + 30e-12 + UI / 2) % UI, abs=0.2e-12)


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------
def test_trim_signs():
    assert bench.trim_mv(64 | 10, 63.0) == pytest.approx(10.0)
    assert bench.trim_mv(10, 63.0) == pytest.approx(-10.0)
    assert bench.ideal_trim(4.2, 63.0) == 4
    assert bench.ideal_trim(-4.2, 63.0) == 64 | 4
    assert bench.ideal_trim(500.0, 63.0) == 63
    threshold = 7.3
    assert abs(threshold + bench.trim_mv(bench.ideal_trim(threshold, 90.0), 90.0)) <= 90.0 / 63 / 2


@pytest.mark.parametrize("trim", [-1, 128, 3.0, True, None])
def test_garbled_trim_fails(trim):
    with pytest.raises(bench.ModelBenchError):
        bench.trim_mv(trim, 63.0)


# ---------------------------------------------------------------------------
# Error maps
# ---------------------------------------------------------------------------
def test_error_maps_follow_each_samplers_time():
    # a 400 mV ramp of 60 ps and 160 mV sensitivity: the eye is shut within 12 ps of each crossing
    inputs = ramp_inputs(delay=40e-12, length=60e-12, skew=70e-12 + UI / 2, deskew=numpy.arange(64) * 10e-12,
                         sensitivity_mv=160.0)
    thresholds = [0.0] * 16
    skews = [0.0] * 8
    odd = 20e-12
    maps = bench.error_maps(inputs, odd, thresholds, skews, 90.0, idle_mv=0.0)
    crossing = 70e-12
    for parity in (0, 1):
        times = inputs.skew + numpy.arange(64) * 10e-12 + parity * odd
        distance = numpy.abs(bench.decks.wrap(times - crossing, UI))
        expected = sum(1 << code for code in range(64) if distance[code] < 12e-12)
        assert maps[parity] == expected
    assert maps[0] != maps[1]


def test_idle_offset_shuts_more_codes():
    inputs = ramp_inputs(skew=UI / 2, deskew=numpy.arange(64) * 10e-12, sensitivity_mv=100.0)
    plain = bench.error_maps(inputs, 0.0, [0.0] * 16, [0.0] * 8, 90.0, idle_mv=0.0)
    idle = bench.error_maps(inputs, 0.0, [0.0] * 16, [0.0] * 8, 90.0, idle_mv=100.0)
    assert bin(idle[0]).count("1") > bin(plain[0]).count("1")
    assert plain[0] & ~idle[0] == 0


def test_slice_wires_keep_wire_zero_and_repeat():
    sampler = {"offset_mv": [1.5, -0.5]}
    first, second = bench.slice_wires(sampler), bench.slice_wires(sampler)
    assert first == second
    assert first[0][:2] == [1.5, -0.5] and first[1][0] == 0.0
    assert len(first[0]) == 16 and len(first[1]) == 8


# ---------------------------------------------------------------------------
# Lane side
# ---------------------------------------------------------------------------
def nrz(bits, launch, time, swing=0.4, edge=30e-12):
    wave = numpy.full(time.size, swing * (bits[0] - 0.5))
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            moment = launch + index * UI
            wave += ramp_edge(time, moment, edge, 0.0, swing * (bits[index] - bits[index - 1]))
    return wave


def test_pad_bits_read_the_sent_bits_and_launches():
    bits = bench.measure.prbs7(length=200)
    time = numpy.arange(0, 52e-9, 1e-12)
    near = nrz(bits, 1.0e-9 + 37e-12, time)
    read, launches = bench.pad_bits(time, near, 5e-9, 45e-9)
    first = int(round((launches[0] + bench.LEAD - 1.037e-9) / UI))
    assert launches[0] + bench.LEAD == pytest.approx(1.037e-9 + first * UI, abs=0.1e-12)
    assert numpy.array_equal(read, bits[first:first + read.size])
    assert numpy.diff(launches) == pytest.approx(UI, abs=1e-15)


def test_pad_bits_of_a_flat_pad_fail():
    time = numpy.arange(0, 10e-9, 1e-12)
    with pytest.raises(bench.ModelBenchError):
        bench.pad_bits(time, numpy.full(time.size, 0.2), 1e-9, 9e-9)


def test_lane_prediction_needs_its_neighbours_and_a_lead():
    inputs = ramp_inputs()
    time = numpy.arange(0, 50e-9, 1e-12)
    near = nrz(bench.measure.prbs7(length=190), 1e-9, time)
    with pytest.raises(bench.ModelBenchError):
        bench.lane_prediction(inputs, time, near, {"a": near}, 2e-9, 48e-9, 8e-9, 47e-9)
    with pytest.raises(bench.ModelBenchError):
        bench.lane_prediction(inputs, time, near, {}, 6e-9, 48e-9, 8e-9, 47e-9)


def test_lane_prediction_of_a_fast_ramp_is_a_wide_open_eye():
    inputs = ramp_inputs(delay=40e-12, length=30e-12)
    time = numpy.arange(0, 50e-9, 1e-12)
    bits = bench.measure.prbs7(length=190)
    near = nrz(bits, 1e-9, time)
    predicted = bench.lane_prediction(inputs, time, near, {}, 2e-9, 48e-9, 8e-9, 47e-9)
    assert predicted["eye"]["height"] == pytest.approx(0.4, abs=1e-3)
    assert predicted["eye"]["width"] == pytest.approx(1.0, abs=0.01)


def test_neighbour_crosstalk_follows_the_swing_of_its_pad():
    bump = 0.01 * numpy.exp(-((numpy.arange(4001) * STEP - 500e-12) / 40e-12) ** 2)
    inputs = ramp_inputs(neighbours={"a": Edges(-bump, bump)})
    time = numpy.arange(0, 50e-9, 1e-12)
    near = nrz(bench.measure.prbs7(length=190), 1e-9, time)
    aggressor = nrz(bench.measure.prbs7(state=0x15, length=190), 1e-9, time, swing=0.4)
    window = (time, near, {"a": aggressor}, 2e-9, 48e-9, 8e-9, 47e-9)
    alone = bench.lane_prediction(ramp_inputs(neighbours={"a": Edges(0 * bump, 0 * bump)}), *window)["voltage"]
    same = bench.lane_prediction(inputs, *window, neighbour_swing=0.4)["voltage"]
    double = bench.lane_prediction(inputs, *window, neighbour_swing=0.2)["voltage"]
    assert numpy.max(numpy.abs(same - alone)) > 5e-3
    assert double - alone == pytest.approx(2 * (same - alone), abs=1e-9)


@pytest.mark.parametrize("model_eye, transistors, expected",
                         [((0.2, 0.8), (0.25, 0.6), (20.0, 100 / 3)), ((0.25, 0.6), (0.2, 0.8), (25.0, 25.0))])
def test_agreement_in_both_orders(model_eye, transistors, expected):
    predicted = {"eye": {"height": model_eye[0], "width": model_eye[1]}}
    found = bench.agreement(predicted, {"height": transistors[0], "width": transistors[1]})
    assert found == pytest.approx(expected)


def test_agreement_needs_an_open_transistor_eye():
    with pytest.raises(Exception):
        bench.agreement({"eye": {"height": 0.2, "width": 0.8}}, {"height": 0.0, "width": 0.8})


def test_noise_follows_the_corner():
    assert bench.noise_mv("tt") == 1.0
    assert bench.noise_mv("ss") == bench.NOISE_WORST_MV
    assert math.isfinite(bench.noise_mv("ff"))


# ---------------------------------------------------------------------------
# Halves against the tree's first-level capture
# ---------------------------------------------------------------------------
def clock_wave(time, period, fall, vdd=1.8):
    """A clock of period that falls at fall and rises half a period later, between 0 and vdd."""
    phase = numpy.mod(time - fall, period)
    return numpy.where(phase < period / 2, 0.0, vdd)


def change_wave(time, moments, vdd=1.8):
    """A signal that changes level at each moment, starting low."""
    count = numpy.searchsorted(numpy.sort(moments), time, side="right")
    return numpy.where(count % 2, vdd, 0.0)


def falling_at(time, falls, low=1e-9, vdd=1.8):
    """A clock that is high except for low seconds after each of falls."""
    wave = numpy.full_like(time, vdd)
    for fall in falls:
        wave[(time >= fall) & (time < fall + low)] = 0.0
    return wave


PROBE_TIME = numpy.arange(0, 10e-9, 1e-12)


def test_launch_margin_of_changes_in_the_low_phase():
    time = numpy.arange(0, 40e-9, 1e-12)
    ck250 = clock_wave(time, 4e-9, 2.5e-9)
    # changes 300 ps after each fall: 300 ps to the fall, 1.7 ns to the rise
    d0 = change_wave(time, 2.8e-9 + numpy.arange(8) * 4e-9)
    assert bench.decks.launch_margin(time, ck250, d0, 1.8) == pytest.approx(300e-12, abs=2e-12)


def test_launch_margin_near_the_rise_counts_from_the_rise():
    time = numpy.arange(0, 40e-9, 1e-12)
    ck250 = clock_wave(time, 4e-9, 2.5e-9)
    d0 = change_wave(time, 4.3e-9 + numpy.arange(8) * 4e-9)      # 200 ps before each rise
    assert bench.decks.launch_margin(time, ck250, d0, 1.8) == pytest.approx(200e-12, abs=2e-12)


def test_launch_margin_of_a_change_in_the_high_phase_is_negative():
    time = numpy.arange(0, 40e-9, 1e-12)
    ck250 = clock_wave(time, 4e-9, 2.5e-9)
    # 227 ps before each fall, inside the high phase, as the edge deck once placed them
    d0 = change_wave(time, 2.273e-9 + numpy.arange(1, 8) * 4e-9)
    assert bench.decks.launch_margin(time, ck250, d0, 1.8) < 0


def test_launch_margin_needs_switching_inputs():
    time = numpy.arange(0, 40e-9, 1e-12)
    with pytest.raises(bench.decks.LaneError):
        bench.decks.launch_margin(time, clock_wave(time, 4e-9, 2.5e-9), numpy.zeros_like(time), 1.8)
    with pytest.raises(bench.decks.LaneError):
        bench.decks.launch_margin(time, numpy.zeros_like(time), change_wave(time, [5e-9, 9e-9]), 1.8)


@pytest.mark.parametrize("fall, first", [(2.5e-9, 2.65e-9), (1.0e-9, 5.15e-9), (3.9e-9, 4.05e-9)])
def test_launch_time_is_150_ps_after_the_probes_fall(fall, first):
    # a fall at 1 ns puts the first change a word clock on, since 1.15 ns is before LAUNCH_FROM
    ck250 = clock_wave(PROBE_TIME, bench.WORD_CLOCK, fall)
    assert bench.decks.launch_time(PROBE_TIME, ck250, 1.8) == pytest.approx(first, abs=2e-12)


def test_launch_time_takes_the_ramp_shift_off_the_falls():
    # deck time runs 3 ns ahead, so falls at 2.5 ns there lie 3.5 ns into the word clock
    time = numpy.arange(0, 13e-9, 1e-12)
    ck250 = clock_wave(time, bench.WORD_CLOCK, 2.5e-9)
    assert bench.decks.launch_time(time, ck250, 1.8, shift=3e-9) == pytest.approx(3.65e-9, abs=2e-12)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_launch_time_averages_unequal_falls_in_either_order(skew):
    ck250 = falling_at(PROBE_TIME, [3.0e-9 + skew, 7.0e-9 - skew])
    assert bench.decks.launch_time(PROBE_TIME, ck250, 1.8) == pytest.approx(3.15e-9, abs=1e-12)


def test_launch_time_leaves_out_falls_before_launch_from():
    # a start-up fall at 0.6 ns, off the word clock, must not move the answer
    ck250 = falling_at(PROBE_TIME, [0.6e-9, 3.0e-9, 7.0e-9])
    assert bench.decks.launch_time(PROBE_TIME, ck250, 1.8) == pytest.approx(3.15e-9, abs=1e-12)


def test_launch_time_without_falls_fails_with_the_callers_error():
    with pytest.raises(bench.decks.LaneError, match="never falls"):
        bench.decks.launch_time(PROBE_TIME, numpy.full_like(PROBE_TIME, 1.8), 1.8)
    # falls only ahead of LAUNCH_FROM
    with pytest.raises(bench.ModelBenchError, match="never falls in the probe after 2 ns in the edge run"):
        bench.decks.launch_time(PROBE_TIME, falling_at(PROBE_TIME, [0.5e-9]), 1.8, 0.0, bench.ModelBenchError,
                               " in the edge run")


def test_launch_time_of_a_garbled_clock_fails():
    ck250 = clock_wave(PROBE_TIME, bench.WORD_CLOCK, 2.5e-9)
    ck250[5000] = numpy.nan
    with pytest.raises(bench.measure.MeasureError):
        bench.decks.launch_time(PROBE_TIME, ck250, 1.8)


def deck_attempt(probe_fall, calls, run_fall=None, shift=0.0):
    """A stand-in deck: the probe's ck250 falls at probe_fall, the run's at run_fall (the same by default).

    The run's halves change every word clock from first plus shift.
    """
    time = numpy.arange(0, 40e-9, 1e-12)

    def attempt(first):
        calls.append(first)
        if first is None:
            return {"time": time, "ck250": clock_wave(time, bench.WORD_CLOCK, probe_fall),
                    "d0": numpy.zeros_like(time), "cpu": 5.0, "shift": shift}
        changes = first + shift + numpy.arange(6) * bench.WORD_CLOCK
        ck250 = clock_wave(time, bench.WORD_CLOCK, probe_fall if run_fall is None else run_fall)
        return {"time": time, "ck250": ck250, "d0": change_wave(time, changes), "cpu": 40.0, "shift": shift}
    return attempt


def test_launch_probes_then_runs_once():
    # the probe's falls at 2.03 ns put the first change at 2.18 ns, 150 ps after a fall
    calls = []
    timed = bench.decks.launched(deck_attempt(2.03e-9, calls), 1.8)
    assert calls == [None, pytest.approx(2.18e-9, abs=2e-12)]
    assert timed["first"] == calls[1]
    assert timed["margin"] == pytest.approx(150e-12, abs=2e-12)
    assert timed["cpu"] == 45.0


def test_launch_from_a_ramp_start_takes_the_shift_off():
    calls = []
    timed = bench.decks.launched(deck_attempt(2.5e-9, calls, shift=3e-9), 1.8)
    assert calls[1] == pytest.approx(3.65e-9, abs=2e-12)
    assert timed["margin"] == pytest.approx(150e-12, abs=2e-12)


@pytest.mark.parametrize("run_fall, where", [(0.5e-9, "in the high phase"), (2.6e-9, "50 ps inside")])
def test_launch_whose_run_misses_the_low_phase_fails_with_its_figure(run_fall, where):
    # the probe puts the first change at 2.65 ns, which the run's own falls leave in the high phase or 50 ps late
    calls = []
    with pytest.raises(bench.decks.LaneError, match=where):
        bench.decks.launched(deck_attempt(2.5e-9, calls, run_fall), 1.8)
    assert calls == [None, pytest.approx(2.65e-9, abs=2e-12)]
    with pytest.raises(bench.ModelBenchError, match="ck250, timed from the probe's falls in the edge run"):
        bench.decks.launched(deck_attempt(2.5e-9, [], run_fall), 1.8, bench.ModelBenchError, " in the edge run")


def test_launch_without_probe_falls_runs_nothing_more():
    calls = []
    attempt = deck_attempt(2.5e-9, calls)

    def flat(first):
        found = attempt(first)
        return dict(found, ck250=numpy.zeros_like(found["time"])) if first is None else found
    with pytest.raises(bench.decks.LaneError, match="never falls"):
        bench.decks.launched(flat, 1.8)
    assert calls == [None]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
class Stopped(Exception):
    pass


def test_model_main_writes_under_build_model(tmp_path, monkeypatch):
    def stop(args):
        raise Stopped(args)
    monkeypatch.setattr(bench.decks, "ROOT", tmp_path)
    monkeypatch.setattr(bench.decks, "corner_files", stop)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["model_bench.py"])
    with pytest.raises(Stopped) as stopped:
        bench.main()
    args = stopped.value.args[0]
    assert args.out == tmp_path / "build/model/tt"
    assert args.route == bench.ROUTES


# ---------------------------------------------------------------------------
# Routes in their modes
# ---------------------------------------------------------------------------
def test_each_route_is_characterised_in_its_own_mode():
    assert bench.route_cases(("short", "long")) == {"short": ("short", 4), "long": ("long", 8)}
    assert bench.route_cases(["long"], {"short": 8}) == {"long": ("long", 8)}
    assert bench.route_cases(("short", "long"), {"short": 8}) == {"short": ("short", 4), "long": ("long", 8),
                                                                  "short_8ma": ("short", 8)}
    assert bench.case_name("short", 4) == "short" and bench.case_name("long", 4) == "long_4ma"
    with pytest.raises(bench.decks.LaneError):
        bench.case_name("short", 5)


def test_characterise_runs_every_case_in_its_mode(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "skew_run", lambda kind, header, netlist, vdd, folder, tail:
                        calls.append(("phase", kind, folder.name == "phase" and folder.parent.name, tail))
                        or {"cpu": 1.0, "tail": tail})
    monkeypatch.setattr(bench, "edge_run", lambda kind, header, netlist, vdd, folder, tail:
                        calls.append(("edges", kind, folder.parent.name, tail)) or {"cpu": 2.0, "tail": tail})
    monkeypatch.setattr(bench, "sampler_run", lambda header, netlist, vdd, folder, tail:
                        calls.append(("sampler", folder.name, tail)) or {"cpu": 3.0, "tail": tail})
    monkeypatch.setattr(bench, "line_run", lambda *arguments: {"cpu": 4.0})
    monkeypatch.setattr(bench, "crosstalk_run", lambda *arguments: {"cpu": 5.0})
    monkeypatch.setattr(bench, "route_model", lambda kind, edges, crosstalk, sampler, line, phase, corner, folder, name:
                        {"kind": kind, "edges": edges["tail"], "sampler": sampler["tail"], "phase": phase["tail"],
                         "folder": folder.name, "budget": None})
    monkeypatch.setattr(bench.budget, "plot_bathtub", lambda *arguments: None)
    found = bench.characterise("header", "cells", 1.8, "tt", tmp_path, ("short", "long"), {"short": 8}, jobs=2)
    assert sorted(found["routes"]) == ["long", "short", "short_8ma"]
    for name, kind, tail in (("short", "short", 4), ("long", "long", 8), ("short_8ma", "short", 8)):
        result = found["routes"][name]
        assert (result["kind"], result["folder"], result["tail_ma"]) == (kind, name, tail)
        assert result["edges"] == result["sampler"] == result["phase"] == tail
        assert ("phase", kind, name, tail) in calls and ("edges", kind, name, tail) in calls
    assert sorted(call for call in calls if call[0] == "sampler") == [("sampler", "sampler_4ma", 4),
                                                                        ("sampler", "sampler_8ma", 8)]
    assert found["ngspice_cpu"] == 3 * 1.0 + 3 * 2.0 + 2 * 3.0 + 4.0 + 5.0
