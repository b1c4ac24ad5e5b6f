# ---------------------------------------------------------------------------
# test_channel.py    routes, their benches and the lane's neighbour drivers
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
from channel import bench, measure  # noqa: E402

CASES = ROOT / "tests/cases/channel"
RC = bench.Part(CASES / "rc_pair.spice", "rc_pair", [""])
THROUGH = bench.Part(CASES / "through_pair.spice", "through_pair", [""])
RC_GAIN = 2 / 3
RC_TAU = 50e-12
BIT = 250e-12
EDGE = 30e-12
START = 100e-12
STOP = 3e-9
LONG_DELAY = 56e-12
NEIGHBOUR_BITS = [1, 1, 0, 1, 0, 0, 1, 1]
NEIGHBOUR_EDGE = 40e-12


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def rc_s21(frequency):
    return RC_GAIN / (1 + 2j * np.pi * frequency * RC_TAU)


def rc_pulse(time):
    def ramp(t):
        t = np.maximum(t, 0)
        return t - RC_TAU * (1 - np.exp(-t / RC_TAU))

    t = np.asarray(time) - START
    return RC_GAIN * (ramp(t) - ramp(t - EDGE) - ramp(t - BIT) + ramp(t - BIT - EDGE)) / EDGE


def crossings(time, wave, level):
    """Times where wave passes level, either way, interpolated."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def grid(points=2000, step=50e6):
    return step * np.arange(1, points + 1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    results = {}
    for name in ("short", "long"):
        results[name] = bench.sdd21(name, folder / f"{name}_ac")
    for drive in ("a_", "b_"):
        results[drive] = bench.sdd21("long", folder / f"{drive}ac", drive=drive)
    results["rc"] = bench.sdd21(RC, folder / "rc_ac")
    results["pads"] = bench.sdd21(THROUGH, folder / "pads_ac", pads=True)
    results["folder"] = folder
    return results


# ---------------------------------------------------------------------------
# Measurement code
# ---------------------------------------------------------------------------
def test_table_reads_complex_vectors():
    frequency, vectors = measure.read_table(CASES / "ac_good.txt")
    assert frequency.tolist() == [1e8, 2e8]
    assert vectors["v(outp)"][1] == pytest.approx(0.3 - 0.2j)
    s21 = measure.transmission(vectors["v(outp)"], vectors["v(outn)"], 0.5, -0.5)
    assert s21[0] == pytest.approx(2 * (0.8 - 0.2j))


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_short_row.txt", "ac_backwards.txt",
                                  "ac_nan.txt", "ac_empty.txt"])
def test_table_refuses_bad_input(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)


def test_table_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_table(CASES / "absent.txt")


def test_level_at_known_value_and_range():
    frequency = grid(10, 1e9)
    level = measure.level_at(frequency, rc_s21(frequency), 2e9)
    assert level == pytest.approx(20 * np.log10(abs(rc_s21(2e9))), abs=1e-9)
    with pytest.raises(ValueError):
        measure.level_at(frequency, rc_s21(frequency), 20e9)
    with pytest.raises(ValueError):
        measure.level_at(frequency[::-1], rc_s21(frequency[::-1]), 2e9)


def test_transmission_refuses_zero_drive():
    with pytest.raises(ValueError):
        measure.transmission([0.1], [0.0], 0.5, 0.5)
    with pytest.raises(ValueError):
        measure.decibels([0.0])


def test_pulse_response_matches_rc_analytic():
    frequency = grid()
    time, waveform = measure.pulse_response(frequency, rc_s21(frequency), BIT, EDGE, START)
    span = time < STOP
    assert measure.mismatch(time, waveform, time[span], rc_pulse(time[span])) < 2e-3


@pytest.mark.parametrize("slip", [lambda s: 2 * s, np.conj, lambda s: -s])
def test_pulse_response_catches_scale_and_sign(slip):
    frequency = grid()
    time, waveform = measure.pulse_response(frequency, slip(rc_s21(frequency)), BIT, EDGE, START)
    span = time < STOP
    assert measure.mismatch(time, waveform, time[span], rc_pulse(time[span])) > 0.2


def test_pulse_response_refuses_bad_grid():
    frequency = grid()
    s21 = rc_s21(frequency)
    with pytest.raises(ValueError):
        measure.pulse_response(frequency + 1e6, s21, BIT, EDGE, START)
    with pytest.raises(ValueError):
        measure.pulse_response(frequency[:-1], s21, BIT, EDGE, START)
    with pytest.raises(ValueError):
        measure.pulse_response(frequency, np.where(frequency > 1e9, np.nan, s21), BIT, EDGE, START)
    with pytest.raises(ValueError):
        measure.pulse_response(frequency[:8], s21[:8], BIT, EDGE, START)


def test_mismatch_is_symmetric_in_sign_and_refuses_short_span():
    time = np.linspace(0, 1e-9, 101)
    reference = np.sin(np.pi * time / 1e-9)
    above = reference.copy()
    above[20] += 0.05
    above[70] -= 0.03
    below = reference.copy()
    below[20] -= 0.03
    below[70] += 0.05
    assert measure.mismatch(time, above, time, reference) == pytest.approx(0.05)
    assert measure.mismatch(time, below, time, reference) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        measure.mismatch(time[:50], reference[:50], time, reference)


def test_cursors_and_crossing_on_known_waveform():
    time = np.linspace(0, 2e-9, 2001)
    waveform = np.exp(-((time - 1e-9) / 200e-12) ** 2)
    early = measure.cursors(time, waveform, 1e-9 - 100e-12, BIT)
    late = measure.cursors(time, waveform, 1e-9 + 100e-12, BIT)
    assert early[0] == pytest.approx(late[0], rel=1e-4)
    assert early[1] == pytest.approx(np.exp(-(150e-12 / 200e-12) ** 2), rel=1e-4)
    assert late[-1] == pytest.approx(early[1], rel=1e-4)
    assert early[-1] < early[1] and late[1] < late[-1]
    assert measure.crossing(time, waveform, 0.5) == pytest.approx(1e-9 - 200e-12 * np.sqrt(np.log(2)), rel=1e-4)
    with pytest.raises(ValueError):
        measure.crossing(time, waveform, 1.5)
    with pytest.raises(ValueError):
        measure.cursors(time, waveform, 1.9e-9, BIT)


def test_raised_cosine_source_levels_and_edges(tmp_path):
    bits = [0, 1, 1, 0, 1]
    deck = ["* raised cosine", f"bx x 0 {bench.raised_cosine(bits, BIT, 40e-12, 0.2)}", "rx x 0 1k"]
    deck += bench.control(["tran 0.5p 2n 0 0.5p", "wrdata tran.txt v(x)"])
    (time, vectors), _ = bench.run(deck, tmp_path, "tran.txt")
    wave = vectors["v(x)"]
    held = (np.arange(len(bits)) + 0.9) * BIT
    assert np.interp(held, time, wave) == pytest.approx(0.4 * np.array(bits) - 0.2, abs=1e-4)
    assert np.interp(1.9e-9, time, wave) == pytest.approx(0.2, abs=1e-4)
    low, high = crossings(time, wave, -0.12), crossings(time, wave, 0.12)
    assert abs(high - low) == pytest.approx([40e-12] * 3, abs=0.3e-12)
    with pytest.raises(ValueError):
        bench.raised_cosine(bits, BIT, 110e-12, 0.2)


def test_prbs7_period():
    bits = bench.prbs7(1, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    with pytest.raises(ValueError):
        bench.prbs7(0, 10)


# ---------------------------------------------------------------------------
# ngspice harness on the RC case
# ---------------------------------------------------------------------------
def test_ac_run_gives_rc_s21(runs):
    frequency, s21 = runs["rc"]
    assert np.max(abs(s21 - rc_s21(frequency))) < 1e-6


def test_bench_refuses_unknown_port(runs):
    with pytest.raises(ValueError):
        bench.sdd21("long", runs["folder"] / "unknown", drive="c_")


def test_tran_run_matches_rc_pulse(runs):
    time, waveform, _ = bench.pulse(RC, runs["folder"] / "rc_tran", BIT, EDGE, START, STOP)
    assert measure.mismatch(time, waveform, time, rc_pulse(time)) < 5e-3
    assert measure.mismatch(time, 2 * waveform, time, rc_pulse(time)) > 0.2


def test_pads_add_200ff_per_pad(runs):
    frequency, s21 = runs["pads"]
    expected = 1 / (1 + 2j * np.pi * frequency * 25 * 2 * 200e-15)
    assert np.max(abs(s21 - expected)) < 1e-4


# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, loss", [("short", 1.0), ("long", 3.0)])
def test_route_loss_at_2ghz(runs, name, loss):
    frequency, s21 = runs[name]
    assert -measure.level_at(frequency, s21, 2e9) == pytest.approx(loss, abs=0.2)


@pytest.mark.parametrize("drive", ["a_", "b_"])
def test_long_route_crosstalk_at_2ghz(runs, drive):
    frequency, s21 = runs[drive]
    assert measure.level_at(frequency, s21, 2e9) == pytest.approx(-30.0, abs=1.0)


@pytest.mark.parametrize("name", ["short", "long"])
def test_route_pulse_matches_inverse_fft(runs, name):
    frequency, s21 = runs[name]
    expected_time, expected = measure.pulse_response(frequency, s21, BIT, EDGE, START)
    time, waveform, _ = bench.pulse(name, runs["folder"] / f"{name}_tran", BIT, EDGE, START, STOP)
    assert measure.mismatch(expected_time, expected, time, waveform) < 0.02


@pytest.mark.parametrize("name", ["short", "long"])
def test_route_has_no_lossless_line(name):
    text = (ROOT / "channel" / f"{name}.spice").read_text()
    assert not re.search(r"(?im)^t\S*\s", text)


def test_long_route_couples_no_port():
    text = (ROOT / "channel/long.spice").read_text()
    ports = set(re.search(r"(?m)^\.subckt chan_long (.*)$", text)[1].split())
    coupling = [line.split() for line in text.splitlines() if re.match(r"(?i)c\S*\s+\S+\s+\S+\s", line)]
    coupling = [fields for fields in coupling if "0" not in fields[1:3]]
    assert len(coupling) == 8
    assert not [fields[0] for fields in coupling if ports & set(fields[1:3])]


def test_long_route_group_delay_at_2ghz(runs):
    frequency, s21 = runs["long"]
    phase = np.unwrap(np.angle(s21))
    k = int(np.argmin(abs(frequency - 2e9)))
    delay = -(phase[k + 1] - phase[k - 1]) / (2 * np.pi * (frequency[k + 1] - frequency[k - 1]))
    assert delay == pytest.approx(LONG_DELAY, abs=1e-12)


# ---------------------------------------------------------------------------
# Neighbour drivers of the lane bench
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def neighbour(tmp_path_factory):
    wave_p, wave_n = lane.pwl_pair(NEIGHBOUR_BITS, 1.8, 0.4, NEIGHBOUR_EDGE, START)
    deck = ["* neighbour driver", f"bp p 0 {wave_p}", f"bn n 0 {wave_n}", "rp p 0 1k", "rn n 0 1k"]
    deck += bench.control(["tran 0.5p 3n 0 0.5p", "wrdata tran.txt v(p) v(n)"])
    (time, vectors), _ = bench.run(deck, tmp_path_factory.mktemp("neighbour"), "tran.txt")
    return time, vectors["v(p)"], vectors["v(n)"]


def test_neighbour_levels_follow_the_bits(neighbour):
    time, positive, negative = neighbour
    held = START + (np.arange(len(NEIGHBOUR_BITS)) + 0.9) * BIT
    expected = 1.4 + 0.4 * np.array(NEIGHBOUR_BITS)
    assert np.interp(held, time, positive) == pytest.approx(expected, abs=1e-4)
    assert np.max(abs(positive + negative - 3.2)) < 1e-6
    assert np.interp(2.9e-9, time, positive) == pytest.approx(1.8, abs=1e-4)


def test_neighbour_edges_have_the_given_20_80_time(neighbour):
    time, positive, _ = neighbour
    low, high = crossings(time, positive, 1.48), crossings(time, positive, 1.72)
    edges = np.nonzero(np.diff(NEIGHBOUR_BITS))[0] + 1
    assert len(low) == len(high) == len(edges)
    assert abs(high - low) == pytest.approx(np.full(len(edges), NEIGHBOUR_EDGE), abs=0.3e-12)
    length = NEIGHBOUR_EDGE * np.pi / (np.pi - 2 * np.arccos(0.6))
    middle = crossings(time, positive, 1.6)
    assert middle == pytest.approx(START + edges * BIT + length / 2, abs=0.3e-12)


def test_neighbour_edge_longer_than_a_bit_is_refused():
    with pytest.raises(ValueError):
        lane.pwl_pair(NEIGHBOUR_BITS, 1.8, 0.4, 110e-12, START)
