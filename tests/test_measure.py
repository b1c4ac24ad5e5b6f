# ---------------------------------------------------------------------------
# test_measure.py    lane figures against signals with known answers
# ---------------------------------------------------------------------------
import sys
import pathlib

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

UI = 250e-12
STEP = 1e-12


def nrz(bits, amplitude, rise_shift=0.0, fall_shift=0.0, droop_one=0.0, droop_zero=0.0, start_bit=0):
    """Sharp-edged NRZ; rising edges move by rise_shift, falling by fall_shift."""
    time = numpy.arange(0, len(bits) * UI, STEP)
    voltage = numpy.empty_like(time)
    for index, bit in enumerate(bits):
        level = amplitude - droop_one if bit else -amplitude + droop_zero
        voltage[(time >= index * UI) & (time < (index + 1) * UI)] = level
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            shift = rise_shift if bits[index] else fall_shift
            edge = index * UI
            low, high = sorted((edge, edge + shift))
            window = (time >= low) & (time < high)
            voltage[window] = voltage[int(edge / STEP) - 1] if shift > 0 else voltage[int(edge / STEP)]
    return time, voltage


def pattern(repeats=3):
    return list(measure.prbs7()) * repeats


def smooth(bits, amplitude, offset=0.0, post=0.0, rise=100e-12, fall=None, seed=5):
    """PRBS-like NRZ with raised-cosine edges (0 to 100% in rise or fall) on uneven steps.

    A bit's level is amplitude * sign + post * sign of the previous bit + offset.
    """
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 2e-12, int(2 * (len(bits) + 2) * UI / 1e-12))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time <= len(bits) * UI]
    signs = 2 * numpy.asarray(bits) - 1
    levels = amplitude * signs + post * numpy.concatenate([[signs[0]], signs[:-1]]) + offset
    boundary = numpy.clip(numpy.round(time / UI).astype(int), 1, len(bits) - 1)
    edge = numpy.where(levels[boundary] > levels[boundary - 1], rise, rise if fall is None else fall)
    phase = numpy.clip((time - boundary * UI) / edge, -0.5, 0.5)
    share = (1 + numpy.sin(numpy.pi * phase)) / 2
    return time, levels[boundary - 1] + (levels[boundary] - levels[boundary - 1]) * share


def offset_width(amplitude, offset, rise):
    """Zero-threshold eye width (UI) of smooth() with an offset and no ISI."""
    return 1 - 2 * rise / numpy.pi * numpy.arcsin(abs(offset) / amplitude) / UI


def window(into):
    """Eye window whose bit boundaries lie a fraction into of a UI from its start."""
    start = 10 * UI - into * UI
    return start, start + 256 * UI


# ---------------------------------------------------------------------------
# PRBS7 reference
# ---------------------------------------------------------------------------
def test_prbs7_is_maximal_and_balanced():
    bits = measure.prbs7()
    assert bits.sum() == 64
    assert len({tuple(numpy.roll(bits, k)[:7]) for k in range(127)}) == 127


def test_align_finds_shift_and_polarity():
    bits = numpy.roll(measure.prbs7(), 40)
    sent, polarity, agreement = measure.align_prbs(1 - numpy.tile(bits, 2))
    assert polarity == -1 and agreement == 1.0


def test_align_needs_a_period():
    with pytest.raises(measure.MeasureError):
        measure.align_prbs([0, 1] * 20)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------
def test_eye_height_of_clean_nrz():
    time, voltage = nrz(pattern(), 0.1)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["height"] == pytest.approx(0.2, abs=1e-6)
    assert result["polarity"] == 1


def test_eye_width_from_edge_shift():
    time, voltage = nrz(pattern(), 0.1, rise_shift=25e-12, fall_shift=-25e-12)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["width"] == pytest.approx(0.8, abs=0.01)


def test_eye_width_catches_a_factor_of_two():
    time, voltage = nrz(pattern(), 0.1, rise_shift=50e-12, fall_shift=-50e-12)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["width"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("one, zero", [(0.03, 0.01), (0.01, 0.03)])
def test_eye_height_takes_both_levels_in_either_order(one, zero):
    time, voltage = nrz(pattern(), 0.1, droop_one=one, droop_zero=zero)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["height"] == pytest.approx(0.2 - one - zero, abs=1e-6)


def test_eye_sign_swap_is_reported():
    time, voltage = nrz(pattern(), 0.1)
    result = measure.eye(time, -voltage, 10 * UI, time[-1] - UI)
    assert result["polarity"] == -1
    assert result["height"] == pytest.approx(0.2, abs=1e-6)


def test_eye_closed_by_offset_is_negative():
    time, voltage = nrz(pattern(), 0.1, droop_one=0.15)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["height"] == pytest.approx(0.05, abs=1e-6)
    assert result["width"] == 0


@pytest.mark.parametrize("into", [0.2, 0.8])
@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_eye_of_known_offset_wherever_the_crossing_falls(into, offset):
    time, voltage = smooth(pattern(), 0.1, offset=offset)
    result = measure.eye(time, voltage, *window(into))
    assert result["width"] == pytest.approx(offset_width(0.1, offset, 100e-12), abs=0.002)
    assert result["height"] == pytest.approx(0.2, abs=1e-4)
    assert result["polarity"] == 1 and result["agreement"] == 1.0


@pytest.mark.parametrize("into", [0.2, 0.8])
def test_eye_of_known_isi_wherever_the_crossing_falls(into):
    time, voltage = smooth(pattern(), 0.1, post=0.03)
    result = measure.eye(time, voltage, *window(into))

    # the opening runs from the late crossing of each edge to the next boundary
    late = 100e-12 * numpy.arcsin(0.3) / numpy.pi
    assert result["width"] == pytest.approx(1 - late / UI, abs=0.002)
    assert result["height"] == pytest.approx(0.14, abs=1e-4)
    assert result["phase"] == pytest.approx(((into * UI + (late + UI) / 2)) % UI, abs=1e-12)


@pytest.mark.parametrize("into", [0.2, 0.8])
def test_eye_centre_is_the_middle_of_its_opening(into):
    time, voltage = smooth(pattern(), 0.1, offset=0.06, rise=60e-12, fall=200e-12)
    result = measure.eye(time, voltage, *window(into))

    # the offset moves zero crossings of slow falls more than those of fast rises
    left = 200e-12 / numpy.pi * numpy.arcsin(0.6)
    right = UI - 60e-12 / numpy.pi * numpy.arcsin(0.6)
    assert result["width"] == pytest.approx((right - left) / UI, abs=0.002)
    assert result["phase"] == pytest.approx((into * UI + (left + right) / 2) % UI, abs=0.5e-12)


def test_eye_is_centred_in_its_fold():
    time, voltage = smooth(pattern(), 0.1, post=0.03)
    result = measure.eye(time, voltage, *window(0.8))
    offsets, folded, ones = result["offsets"], result["folded"], result["ones"]
    assert offsets[0] == pytest.approx(-UI / 2) and offsets[-1] < UI / 2
    centre = numpy.argmin(numpy.abs(offsets))
    assert offsets[centre] == 0
    assert folded[ones, centre].min() == pytest.approx(0.07, abs=1e-4)
    assert folded[~ones, centre].max() == pytest.approx(-0.07, abs=1e-4)
    assert result["bits"] == 255


@pytest.mark.parametrize("into", [0.2, 0.8])
def test_eye_of_inverted_data_is_the_same_eye(into):
    time, voltage = smooth(pattern(), 0.1, offset=0.03)
    upright = measure.eye(time, voltage, *window(into))
    inverted = measure.eye(time, -voltage, *window(into))
    assert inverted["polarity"] == -1
    assert inverted["width"] == pytest.approx(upright["width"], abs=1e-9)
    assert inverted["height"] == pytest.approx(upright["height"], abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(40e-12, 0.0), (0.0, -40e-12)])
def test_eye_width_narrowed_from_either_side(rise, fall):
    time, voltage = nrz(pattern(), 0.1, rise_shift=rise, fall_shift=fall)
    result = measure.eye(time, voltage, 10 * UI, time[-1] - UI)
    assert result["width"] == pytest.approx(0.84, abs=0.005)


@pytest.mark.parametrize("into", [0.2, 0.8])
def test_eye_closed_by_isi_and_offset(into):
    time, voltage = smooth(pattern(), 0.1, offset=0.07, post=0.04)
    result = measure.eye(time, voltage, *window(into))
    assert result["width"] == 0
    assert result["height"] == pytest.approx(0.12, abs=1e-4)


def test_eye_rejects_too_few_bits():
    time, voltage = smooth(pattern(), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, voltage, 10 * UI, 130 * UI)


def test_eye_rejects_time_running_backwards():
    time, voltage = smooth(pattern(), 0.1)
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(measure.MeasureError):
        measure.eye(time, voltage, *window(0.2))


def test_eye_rejects_data_without_crossings():
    time = numpy.linspace(0, 300 * UI, 30001)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, numpy.full(time.size, 0.1), 10 * UI, 290 * UI)


def test_eye_rejects_a_window_outside_the_waveform():
    time, voltage = nrz(pattern(), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, voltage, 0, time[-1] + UI)


def test_eye_rejects_garbled_waveform():
    time, voltage = nrz(pattern(), 0.1)
    voltage[500] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(time, voltage, 10 * UI, time[-1] - UI)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
FREQUENCY = 1e9
ANGLE     = 0.3


def sine():
    time = numpy.arange(0, 5e-9, 1e-12)
    return time, numpy.sin(2 * numpy.pi * FREQUENCY * time + ANGLE)


@pytest.mark.parametrize("rising, angle", [(True, numpy.pi / 6), (False, 5 * numpy.pi / 6)])
def test_crossings_of_a_sine(rising, angle):
    time, value = sine()
    expected = (angle - ANGLE + 2 * numpy.pi * numpy.arange(5)) / (2 * numpy.pi * FREQUENCY)
    found = measure.crossings(time, value, 0.5, rising)
    assert found == pytest.approx(expected, abs=2e-15)


def test_crossings_above_the_signal_are_empty():
    time, value = sine()
    assert measure.crossings(time, value, 1.5, True).size == 0
    assert measure.crossings(time, value, 1.5, False).size == 0


def test_crossings_reject_garbled_input():
    time, value = sine()
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value[:-1], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], value, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, numpy.where(time > 1e-9, numpy.nan, value), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, numpy.nan)


# ---------------------------------------------------------------------------
# Received words
# ---------------------------------------------------------------------------
PERIOD    = 4e-9
EDGE      = 100e-12
VDD       = 1.8
WORDS     = [0x0000, 0xFFFF, 0xA5C3, 0x5A3C, 0x1234, 0xFEDC, 0x8001, 0x7FFE, 0x0F0F, 0xF0F1]


def ramps(time, first, moments, levels):
    """Linear edges of EDGE centred on moments, stepping to levels."""
    value = numpy.full(time.size, float(first))
    previous = first
    for moment, level in zip(moments, levels):
        value += (level - previous) * numpy.clip((time - moment) / EDGE + 0.5, 0, 1)
        previous = level
    return value


def word_bench(words, delays):
    """Word k sampled on the clock's rise at (k + 1) * PERIOD, launched delays[i] after the fall before."""
    time = numpy.arange(0, (len(words) + 0.75) * PERIOD, 5e-12)
    rises = (numpy.arange(len(words) + 1) + 1) * PERIOD
    moments = numpy.sort(numpy.concatenate([rises, rises - PERIOD / 2]))
    clock = ramps(time, 0.0, moments, [VDD if moment in rises else 0.0 for moment in moments])
    bits = []
    for index, delay in enumerate(delays):
        levels = [VDD * ((word >> index) & 1) for word in words]
        bits.append(ramps(time, levels[0], rises[1:len(words)] - PERIOD / 2 + delay, levels[1:]))
    return time, bits, clock


def sample(words, delays):
    time, bits, clock = word_bench(words, delays)
    return measure.sample_words(time, bits, clock, VDD / 2, PERIOD / 2, (len(words) + 0.5) * PERIOD)


def test_words_and_margins_of_a_known_pattern():
    result = sample(WORDS, [0.5e-9] * 16)
    assert result["words"] == WORDS
    assert result["edges"] == pytest.approx((numpy.arange(len(WORDS)) + 1) * PERIOD, abs=1e-15)
    assert result["setup"] == pytest.approx(PERIOD / 2 - 0.5e-9, abs=1e-15)
    assert result["hold"] == pytest.approx(PERIOD / 2 + 0.5e-9, abs=1e-15)


def test_later_data_moves_setup_and_hold_by_the_same_amount():
    early = sample(WORDS, [0.5e-9] * 16)
    late = sample(WORDS, [0.8e-9] * 16)
    assert late["words"] == WORDS
    assert early["setup"] - late["setup"] == pytest.approx(0.3e-9, abs=1e-15)
    assert late["hold"] - early["hold"] == pytest.approx(0.3e-9, abs=1e-15)


@pytest.mark.parametrize("even, odd", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_margins_take_the_worst_bit_in_either_order(even, odd):
    result = sample(WORDS, [odd if index % 2 else even for index in range(16)])
    assert result["words"] == WORDS
    assert result["setup"] == pytest.approx(PERIOD / 2 - 0.9e-9, abs=1e-15)
    assert result["hold"] == pytest.approx(PERIOD / 2 + 0.3e-9, abs=1e-15)


def test_a_bit_crossing_at_an_edge_leaves_no_margin():
    delays = [0.5e-9] * 16
    delays[9] = PERIOD / 2
    result = sample(WORDS, delays)
    assert min(result["setup"], result["hold"]) == pytest.approx(0, abs=1e-15)


def test_quiet_bits_count_one_period():
    result = sample([0x3C3C] * 6, [0.5e-9] * 16)
    assert result["words"] == [0x3C3C] * 6
    assert result["setup"] == pytest.approx(PERIOD, rel=1e-9)
    assert result["hold"] == pytest.approx(PERIOD, rel=1e-9)


def test_words_reject_garbled_input():
    time, bits, clock = word_bench(WORDS, [0.5e-9] * 16)
    stop = len(WORDS) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, bits[:15], clock, VDD / 2, PERIOD / 2, stop)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, bits[:15] + [bits[15][:-1]], clock, VDD / 2, PERIOD / 2, stop)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, bits, clock, VDD / 2, 1.2 * PERIOD, 1.8 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, bits[:15] + [numpy.where(time > 2e-9, numpy.nan, bits[15])], clock,
                             VDD / 2, PERIOD / 2, stop)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, bits, clock, numpy.nan, PERIOD / 2, stop)


# ---------------------------------------------------------------------------
# Checker report
# ---------------------------------------------------------------------------
def test_checker_reads_the_last_line():
    text = "prbs_check bits=10 errors=3 locked=0\nnoise\nprbs_check bits=300 errors=0 locked=1\n"
    assert measure.checker(text) == {"bits": 300, "errors": 0, "locked": True}


@pytest.mark.parametrize("text", ["", "prbs_check bits= errors=0 locked=1", "prbs_check bits=3 errors=x locked=1"])
def test_checker_fails_without_a_line(text):
    with pytest.raises(measure.MeasureError):
        measure.checker(text)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------
def test_energy_counts_an_eighth_of_the_clock():
    currents = {"tx": 10e-3, "rx": 5e-3, "clock": 16e-3}
    energy = measure.energy_per_bit(currents, 1.8, shared={"clock"})
    assert energy == pytest.approx(1.8 * (15e-3 + 2e-3) / 4e9)


def test_energy_rejects_missing_or_reversed_current():
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit({"tx": 1e-3}, 1.8, shared={"clock"})
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit({"tx": -1e-3, "clock": 1e-3}, 1.8, shared={"clock"})
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit({"tx": float("nan"), "clock": 1e-3}, 1.8, shared={"clock"})


# ---------------------------------------------------------------------------
# Mean
# ---------------------------------------------------------------------------
def test_mean_weights_uneven_steps():
    time = numpy.array([0.0, 1.0, 1.1, 1.2, 4.0])
    value = numpy.array([2.0, 2.0, 8.0, 2.0, 2.0])
    expected = (2.0 * 4.0 + 0.5 * 0.2 * 6.0) / 4.0
    assert measure.mean(time, value, 0.0, 4.0) == pytest.approx(expected)


def test_mean_of_a_ramp_inside_a_window():
    time = numpy.linspace(0, 10, 11)
    assert measure.mean(time, time, 2.5, 7.5) == pytest.approx(5.0)


def test_mean_rejects_bad_windows_and_values():
    time = numpy.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 5, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, numpy.full(11, numpy.nan), 0, 5)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
TAU  = 10e-9
SPAN = 1e-9


def approach(delay=0.0, final=1.0):
    time = numpy.arange(0, 300e-9, 10e-12)
    return time, final * numpy.where(time > delay, 1 - numpy.exp(-(time - delay) / TAU), 0.0)


def test_settle_of_an_exponential():
    time, value = approach()
    found = measure.settle_time(time, value, 0.0, 299e-9, SPAN, 1e-3)

    # earliest window start whose mean lies within 0.1% of the end
    bound = TAU * numpy.log(TAU / SPAN * (1 - numpy.exp(-SPAN / TAU)) / 1e-3)
    assert bound <= found < bound + SPAN


def test_settle_of_a_delayed_exponential_is_later_by_the_delay():
    plain = measure.settle_time(*approach(), 0.0, 299e-9, SPAN, 1e-3)
    delayed = measure.settle_time(*approach(delay=20e-9), 0.0, 299e-9, SPAN, 1e-3)
    assert delayed - plain == pytest.approx(20e-9, abs=1e-18)


def test_settle_of_a_negative_exponential():
    plain = measure.settle_time(*approach(), 0.0, 299e-9, SPAN, 1e-3)
    assert measure.settle_time(*approach(final=-2.0), 0.0, 299e-9, SPAN, 1e-3) == plain


def test_settle_of_ringing_waits_for_the_last_excursion():
    time = numpy.arange(0, 300e-9, 10e-12)
    value = 1 - numpy.exp(-time / TAU) * numpy.cos(2 * numpy.pi * time / 4e-9)
    found = measure.settle_time(time, value, 0.0, 299e-9, 0.2e-9, 0.01)

    # a peak of 1.2% at 44 ns; the envelope is inside 1% from 46.05 ns
    assert 44e-9 < found <= TAU * numpy.log(100) + 0.2e-9


def test_settle_after_a_late_glitch():
    time = numpy.arange(0, 100e-9, 10e-12)
    value = numpy.where((time > 20.5e-9) & (time < 21.5e-9), 1.05, 1.0)
    assert measure.settle_time(time, value, 0.0, 99e-9, SPAN, 0.01) == pytest.approx(22e-9, abs=1e-18)


def test_settle_rejects_garbled_input():
    time, value = approach()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, numpy.where(time > 5e-9, numpy.nan, value), 0.0, 299e-9, SPAN, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, numpy.zeros(time.size), 0.0, 299e-9, SPAN, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 1.5 * SPAN, SPAN, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 310e-9, SPAN, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 299e-9, 0.0, 1e-3)


def test_settle_rejects_a_value_that_never_settles():
    time = numpy.arange(0, 100e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time + 1e-9, 0.0, 99e-9, SPAN, 1e-3)
