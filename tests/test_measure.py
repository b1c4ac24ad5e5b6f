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
