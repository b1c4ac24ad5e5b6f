# ---------------------------------------------------------------------------
# test_sampler_bench.py    sampler figures against known answers
# ---------------------------------------------------------------------------
import sys
import pathlib

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import sampler_bench as bench  # noqa: E402

STEP   = 1e-12
PERIOD = 500e-12
VDD    = 1.8


def clock(cycles, first=1e-9):
    """Sharp-edged clock with rising edges at first + k * PERIOD."""
    time = numpy.arange(0, first + cycles * PERIOD, STEP)
    phase = numpy.mod(time - first, PERIOD)
    value = numpy.where((time >= first) & (phase < PERIOD / 2), VDD, 0.0)
    return time, value


def held_output(time, edges, bits, delay):
    """Output that takes bits[k] at edges[k] + delay and holds it."""
    value = numpy.zeros_like(time)
    for edge, bit in zip(edges, bits):
        value[time >= edge + delay] = VDD if bit else 0.0
    return value


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def test_crossings_keep_direction():
    time = numpy.linspace(0, 0.9e-9, 901)
    value = numpy.sin(2 * numpy.pi * 2e9 * time)
    rising = bench.crossings(time, value, 0.0, "rise")
    falling = bench.crossings(time, value, 0.0, "fall")
    assert rising == pytest.approx([500e-12], abs=1e-13)
    assert falling == pytest.approx([250e-12, 750e-12], abs=1e-13)


def test_window_mean_of_ramp():
    time = numpy.linspace(0, 1e-9, 101)
    assert bench.window_mean(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)


def test_window_outside_waveform_raises():
    time = numpy.linspace(0, 1e-9, 101)
    with pytest.raises(bench.FigureError):
        bench.window_mean(time, time, 0.5e-9, 2e-9)


# ---------------------------------------------------------------------------
# Decisions and delay
# ---------------------------------------------------------------------------
def test_held_decisions_give_delay_and_values():
    time, ck = clock(8)
    edges = bench.crossings(time, ck, VDD / 2, "rise")
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    q = held_output(time, edges, bits, 120e-12)
    decisions, delays, counts = bench.held_decisions(time, q, edges, VDD / 2)
    assert list(decisions) == bits[:-1]
    moved = delays[numpy.isfinite(delays)]
    assert moved == pytest.approx(numpy.full(moved.size, 120e-12), abs=2e-12)
    assert numpy.isnan(delays[2])
    assert counts.max() == 1


def test_output_that_returns_mid_cycle_is_a_glitch():
    time, ck = clock(4)
    edges = bench.crossings(time, ck, VDD / 2, "rise")
    q = held_output(time, edges, [1, 0, 1, 0], 100e-12)
    q[(time > edges[1] + 300e-12) & (time < edges[1] + 400e-12)] = VDD
    _, _, counts = bench.held_decisions(time, q, edges, VDD / 2)
    assert list(counts) == [1, 3, 1]


def test_sampler_decisions_count_errors_against_input():
    time, ck = clock(10)
    edges = bench.crossings(time, ck, VDD / 2, "rise")
    bits = [1, 0] * 5
    sign = numpy.zeros_like(time)
    for edge, bit in zip(edges, bits):
        sign[time >= edge - 250e-12] = 1.0 if bit else -1.0
    correct = held_output(time, edges, bits, 150e-12)
    wrong = held_output(time, edges, [not bit for bit in bits], 150e-12)
    for q, errors in ((correct, 0), (wrong, len(edges) - bench.SETTLE_EDGES - 1)):
        table = {"time": time, "v(ck)": ck, "v(padp)": 1.7 + 0.005 * sign, "v(padn)": 1.7 - 0.005 * sign, "v(q)": q}
        result = bench.sampler_decisions(table, "v(ck)", "v(q)", VDD)
        assert result["errors"] == errors
        assert numpy.nanmax(result["delays"]) == pytest.approx(150e-12, abs=2e-12)


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------
def test_threshold_known_answer():
    levels = numpy.linspace(-10e-3, 10e-3, 201)
    assert bench.threshold(levels, levels > 3e-3) == pytest.approx(3e-3, abs=0.1e-3)
    assert bench.threshold(levels, levels > -3e-3) == pytest.approx(-3e-3, abs=0.1e-3)


def test_threshold_of_inverted_decisions_raises():
    levels = numpy.linspace(-10e-3, 10e-3, 201)
    with pytest.raises(bench.FigureError):
        bench.threshold(levels, levels < 3e-3)


def test_threshold_outside_sweep_raises():
    levels = numpy.linspace(-10e-3, 10e-3, 201)
    with pytest.raises(bench.FigureError):
        bench.threshold(levels, levels > 20e-3)


def test_triangle_separates_offset_and_hysteresis():
    up = numpy.linspace(-10e-3, 10e-3, 201)
    down = up[::-1][1:]
    levels = numpy.concatenate((up, down))
    decisions = numpy.concatenate((up > 3e-3, down > 1e-3))
    offset, hysteresis = bench.triangle_threshold(levels, decisions)
    assert offset == pytest.approx(2e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(2e-3, abs=0.2e-3)
    decisions = numpy.concatenate((up > 1e-3, down > 3e-3))
    offset, hysteresis = bench.triangle_threshold(levels, decisions)
    assert offset == pytest.approx(2e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(-2e-3, abs=0.2e-3)


def test_ramp_that_only_rises_raises():
    levels = numpy.linspace(-10e-3, 10e-3, 201)
    with pytest.raises(bench.FigureError):
        bench.triangle_threshold(levels, levels > 0)


# ---------------------------------------------------------------------------
# Trim figures
# ---------------------------------------------------------------------------
def test_trim_figures_known_answer():
    figures = bench.trim_figures({-63: -0.060, 0: 0.002, 63: 0.070})
    assert figures["trim_full_scale_pos_mv"] == pytest.approx(68.0)
    assert figures["trim_full_scale_neg_mv"] == pytest.approx(62.0)
    assert figures["lsb_mv"] == pytest.approx(130.0 / 126)


def test_trim_figures_catch_swapped_sign():
    with pytest.raises(bench.FigureError):
        bench.trim_figures({-63: 0.060, 0: 0.0, 63: -0.060})


def test_trim_figures_missing_code_raises():
    with pytest.raises(bench.FigureError):
        bench.trim_figures({0: 0.0, 63: 0.060})


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def test_read_table_missing_file_raises(tmp_path):
    with pytest.raises(bench.FigureError):
        bench.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(q)\n0 1\n1e-12 x\n2e-12 1\n3e-12 1\n")
    with pytest.raises(bench.FigureError):
        bench.read_table(path)


def test_missing_vector_raises():
    with pytest.raises(bench.FigureError):
        bench.column({"time": numpy.zeros(3)}, "v(q)")
