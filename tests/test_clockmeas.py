# ---------------------------------------------------------------------------
# test_clockmeas.py    edge timing of clock waveforms
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import clockmeas  # noqa: E402

PERIOD = 500e-12
EDGE = 30e-12
STEP = 1e-12


def clock(delay=0.0, high=PERIOD / 2, cycles=12, start=100e-12, swing=1.8, tag=None, tag_high=330e-12,
          drop=None):
    """Trapezoidal clock, low until start + delay, crossing half swing as written.

    Cycle tag is high for tag_high and stretches the period by the excess.
    Cycle drop is left out, as a line that swallowed the pulse would.
    """
    time = np.arange(0.0, start + delay + (cycles + 2) * PERIOD, STEP)
    value = np.zeros_like(time)
    rise = start + delay
    for cycle in range(cycles):
        width = tag_high if cycle == tag else high
        if cycle != drop:
            ramp_up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
            ramp_down = np.clip((time - rise - width) / EDGE + 0.5, 0.0, 1.0)
            value = np.maximum(value, swing * (ramp_up - ramp_down))
        rise += PERIOD + (width - high if cycle == tag else 0.0)
    return time, value


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_tagged_delay_longer_than_two_periods():
    time, trigger = clock(cycles=16, tag=4)
    _, target = clock(delay=1234e-12, cycles=16, tag=4)
    target = np.interp(time, _, target)
    assert clockmeas.tagged_delay(time, trigger, target, 0.9) == pytest.approx(1234e-12, abs=0.2e-12)


def test_tagged_delay_survives_a_swallowed_start_pulse():
    time, trigger = clock(cycles=16, tag=4)
    _, target = clock(delay=1234e-12, cycles=16, tag=4, drop=1)
    target = np.interp(time, _, target)
    assert clockmeas.tagged_delay(time, trigger, target, 0.9) == pytest.approx(1234e-12, abs=0.2e-12)


def test_tagged_delay_of_the_low_phase():
    time, trigger = clock(cycles=16, tag=4)
    _, target = clock(delay=777e-12, cycles=16, tag=4)
    target = np.interp(time, _, target)
    low = clockmeas.tagged_delay(time, 1.8 - trigger, 1.8 - target, 0.9, "low")
    assert low == pytest.approx(777e-12, abs=0.2e-12)


def test_tag_is_the_last_long_pulse():
    time, value = clock(cycles=16, tag=6)
    start, cycle = clockmeas.tag(time, value, 0.9)
    assert start == pytest.approx(100e-12 + 6 * PERIOD, abs=0.2e-12)
    assert cycle == pytest.approx(PERIOD, abs=0.2e-12)


def test_missing_tag_raises():
    time, trigger = clock(cycles=16)
    _, target = clock(delay=200e-12, cycles=16)
    target = np.interp(time, _, target)
    with pytest.raises(ValueError):
        clockmeas.tagged_delay(time, trigger, target, 0.9)


def test_pulse_lost_after_the_tag_raises():
    time, trigger = clock(cycles=16, tag=4)
    _, target = clock(delay=600e-12, cycles=16, tag=4, drop=6)
    target = np.interp(time, _, target)
    with pytest.raises(ValueError):
        clockmeas.tagged_delay(time, trigger, target, 0.9, skip=1)


def test_duty_error_sign():
    time, short = clock(high=230e-12)
    assert clockmeas.duty_error(time, short, 0.9) == pytest.approx(-20e-12, abs=0.2e-12)
    _, long = clock(high=262e-12)
    assert clockmeas.duty_error(time, np.interp(time, _, long), 0.9) == pytest.approx(12e-12, abs=0.2e-12)


def test_phase_error_of_complementary_clocks():
    time, first = clock()
    _, second = clock(delay=PERIOD / 2 + 7e-12)
    second = np.interp(time, _, second)
    assert clockmeas.phase_error(time, first, second, 0.9) == pytest.approx(7e-12, abs=0.2e-12)
    assert clockmeas.phase_error(time, second, first, 0.9) == pytest.approx(-7e-12, abs=0.2e-12)


def test_skew_is_signed():
    time, first = clock()
    _, late = clock(delay=6e-12)
    late = np.interp(time, _, late)
    assert clockmeas.skew(time, first, late, 0.9, "rise", "rise") == pytest.approx(6e-12, abs=0.2e-12)
    assert clockmeas.skew(time, late, first, 0.9, "rise", "rise") == pytest.approx(-6e-12, abs=0.2e-12)


def test_sweep_figures_pick_largest_step_in_both_orders():
    rising = [0.0, 9.0, 30.0, 38.0]
    assert clockmeas.sweep_figures(rising) == {"step": 21.0, "smallest_step": 8.0, "range": 38.0, "monotonic": True}
    late = [0.0, 21.0, 29.0, 38.0]
    assert clockmeas.sweep_figures(late)["step"] == 21.0
    early = [0.0, 8.0, 17.0, 38.0]
    assert clockmeas.sweep_figures(early)["step"] == 21.0


def test_sweep_figures_flag_a_backward_step():
    figures = clockmeas.sweep_figures([0.0, 10.0, 8.0, 20.0])
    assert figures["monotonic"] is False
    assert figures["smallest_step"] == -2.0
    assert figures["step"] == 12.0


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------
def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        clockmeas.read_table(tmp_path / "absent.txt")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(ck)\n 0 0\n 1e-12 x\n 2e-12 1\n")
    with pytest.raises(ValueError):
        clockmeas.read_table(path)


def test_short_table_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(ck)\n 0 0\n")
    with pytest.raises(ValueError):
        clockmeas.read_table(path)


def test_flat_target_raises():
    time, trigger = clock(cycles=16, tag=4)
    with pytest.raises(ValueError):
        clockmeas.tagged_delay(time, trigger, np.zeros_like(trigger), 0.9)


def test_non_finite_waveform_raises():
    time, trigger = clock()
    trigger[50] = np.nan
    with pytest.raises(ValueError):
        clockmeas.crossings(time, trigger, 0.9, "rise")


def test_unknown_edge_raises():
    time, trigger = clock()
    with pytest.raises(ValueError):
        clockmeas.crossings(time, trigger, 0.9, "up")


def test_sweep_with_missing_code_raises():
    with pytest.raises(ValueError):
        clockmeas.sweep_figures([0.0, float("nan"), 20.0])
    with pytest.raises(ValueError):
        clockmeas.sweep_figures([5.0])


# ---------------------------------------------------------------------------
# Averages
# ---------------------------------------------------------------------------
def test_average_of_a_clock_is_half_swing():
    time, value = clock(cycles=12)
    start = 100e-12 + 2 * PERIOD
    assert clockmeas.average(time, value, start, start + 8 * PERIOD) == pytest.approx(0.9, abs=1e-3)
    assert clockmeas.average(time, 2 * value, start, start + 8 * PERIOD) == pytest.approx(1.8, abs=2e-3)
    with pytest.raises(ValueError):
        clockmeas.average(time, value, start, time[-1] + 1e-9)
