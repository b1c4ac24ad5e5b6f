# ---------------------------------------------------------------------------
# test_lane.py    lane bench stimulus, phases, code choice and replay events
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402

UI = lane.UI
WORD = lane.WORD_CLOCK


# ---------------------------------------------------------------------------
# Phase and wrap
# ---------------------------------------------------------------------------
def test_phase_of_edges_with_known_offset():
    moments = 37e-12 + numpy.arange(20) * UI
    assert lane.phase(moments, UI) == pytest.approx(37e-12, abs=1e-15)


def test_phase_across_the_period_boundary():
    # edges scattered just either side of a UI boundary average to the boundary
    moments = numpy.arange(20) * UI + numpy.where(numpy.arange(20) % 2, 3e-12, -3e-12)
    assert lane.wrap(lane.phase(moments, UI)) == pytest.approx(0.0, abs=1e-15)


def test_phase_without_edges_fails():
    with pytest.raises(lane.LaneError):
        lane.phase([], UI)


def test_wrap_keeps_sign_and_folds():
    assert lane.wrap(30e-12) == pytest.approx(30e-12)
    assert lane.wrap(-30e-12) == pytest.approx(-30e-12)
    assert lane.wrap(220e-12) == pytest.approx(-30e-12)
    assert lane.wrap(-220e-12) == pytest.approx(30e-12)


# ---------------------------------------------------------------------------
# Code choice
# ---------------------------------------------------------------------------
def test_code_cancels_a_late_edge():
    # an edge 50 ps late needs 200 ps more delay: code 20 at 10 ps a step
    assert lane.pick_code(50e-12, 10e-12) == 20


def test_code_cancels_an_early_edge():
    # an edge 50 ps early needs 50 ps more delay, or 300 ps: the choice nearer mid-range wins
    assert lane.pick_code(-50e-12, 10e-12) == 30


def test_code_prefers_mid_range_of_two_eyes():
    # 25 and 56.25 put the edge on an eye centre at 8 ps a step; 25 is nearer the middle
    assert lane.pick_code(-200e-12, 8e-12) == 25
    # 2 and 33 both lie within half a step, and 33 is taken, in either order of lateness
    assert lane.pick_code(-16e-12, 8e-12) == 33
    assert lane.pick_code(16e-12, 8e-12) == 29


def test_code_without_a_centred_code_takes_the_closest():
    # a 3-code line 10 ps a step cannot reach an edge 100 ps early
    assert lane.pick_code(-100e-12, 10e-12, codes=3) == 2
    assert lane.pick_code(100e-12, 10e-12, codes=3) == 0


def test_code_needs_a_growing_line():
    with pytest.raises(lane.LaneError):
        lane.pick_code(0.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.pick_code(0.0, -1e-12)


# ---------------------------------------------------------------------------
# Halves as PWL
# ---------------------------------------------------------------------------
def pwl_points(line):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def test_halves_drive_each_bit_at_its_word_clock():
    halves = [0x0001, 0x8000, 0x8001, 0x0000]
    lines = lane.half_sources(halves, 1e-9, 1.8)
    sources = [line for line in lines if line.startswith("vd")]
    assert len(sources) == 16
    for bit, line in enumerate(sources):
        assert line.startswith(f"vd{bit} d{bit}_a 0 ")
        times, volts = pwl_points(line)
        assert numpy.all(numpy.diff(times) > 0)
        for index, half in enumerate(halves):
            moment = 1e-9 + index * WORD + lane.HALF_EDGE + 1e-12
            assert numpy.interp(moment, times, volts) == pytest.approx(1.8 * ((half >> bit) & 1))
    # bit 0 rises at the first word clock and bit 15 only at the second
    times, volts = pwl_points(sources[0])
    assert numpy.interp(1e-9 - 1e-12, times, volts) == 0.0
    times, volts = pwl_points(sources[15])
    assert numpy.interp(1e-9 + WORD - 1e-12, times, volts) == 0.0


def test_halves_reach_the_tree_through_the_kit_buffers():
    lines = lane.half_sources([0x1234], 0.0, 1.8)
    buffers = [line for line in lines if line.startswith("xdrv")]
    assert len(buffers) == 16
    assert all(line.endswith("sky130_fd_sc_hd__buf_2") for line in buffers)


# ---------------------------------------------------------------------------
# Replay events
# ---------------------------------------------------------------------------
def square(time, period, delay, vdd=1.8):
    return numpy.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_replay_events_order_and_content():
    time = numpy.arange(0, 40e-9, 5e-12)
    columns = {"ck250": square(time, 4e-9, 0.3e-9), "ck125": square(time, 8e-9, 0.5e-9),
               "wck250": square(time, 4e-9, 1.1e-9)}
    edges = numpy.array([5.1e-9, 9.1e-9])
    words = {"edges": edges, "words": [0x1234, 0xBEEF]}
    events = lane.replay_events(time, columns, 1.8, 8e-9, words)
    assert events[0] == (1e-12, "reset", 1)
    assert (8e-9, "reset", 0) in events
    moments = [round(event[0] * 1e12) for event in events]
    assert moments == sorted(moments)
    for edge, word in zip(edges, words["words"]):
        data = [index for index, event in enumerate(events) if event[1] == "data" and event[2] == word]
        clock = [index for index, event in enumerate(events)
                 if event[1] == "wck250" and event[2] == 1 and abs(event[0] - edge) < 1e-15]
        assert len(data) == 1 and len(clock) == 1
        assert data[0] < clock[0]
        assert events[data[0]][0] == pytest.approx(edge - 1e-12)
    rises = [event[0] for event in events if event[1] == "ck250" and event[2] == 1]
    assert len(rises) == 10
    assert rises[0] == pytest.approx(0.3e-9, abs=3e-12)
    falls = [event[0] for event in events if event[1] == "ck125" and event[2] == 0]
    assert falls[0] == pytest.approx(4.5e-9, abs=3e-12)
