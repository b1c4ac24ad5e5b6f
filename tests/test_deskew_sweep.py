# ---------------------------------------------------------------------------
# test_deskew_sweep.py    deskew sweep figures from synthetic tables
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import deskew_sweep  # noqa: E402

PERIOD = 500e-12
EDGE = 30e-12
VDD = 1.8
STOP = 10e-9
TAG = 5


def square(time, delay, invert=False, swing=VDD, drop=None, tag_high=330e-12):
    """Clock from 615 ps plus delay whose cycle TAG is high for tag_high."""
    value = np.zeros_like(time)
    rise = 615e-12 + delay
    cycle = 0
    while rise < time[-1]:
        width = tag_high if cycle == TAG else PERIOD / 2
        if cycle != drop:
            value += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        rise += PERIOD + (width - PERIOD / 2 if cycle == TAG else 0.0)
        cycle += 1
    value = swing * value
    return swing - value if invert else value


def table(receiver=330e-12, line=2000e-12, odd_extra=0.0, drop=None, line_ma=3.5, receiver_ma=3.4):
    time = np.arange(0.0, STOP, 2e-12)
    pad = square(time, 0.0, swing=0.2)
    return {
        "time": time,
        "v(padp)": 1.6 + pad,
        "v(padn)": 1.8 - pad,
        "v(ck)": square(time, receiver),
        "v(ckb)": square(time, receiver, invert=True),
        "v(outp)": square(time, receiver + line, drop=drop),
        "v(outn)": square(time, receiver + line + odd_extra, invert=True, drop=drop),
        "i(vrcv)": np.full_like(time, receiver_ma * 1e-3),
        "i(vdsk)": np.full_like(time, line_ma * 1e-3),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_known_delays_and_currents():
    figures = deskew_sweep.code_figures(table())
    assert figures["receiver_ps"] == pytest.approx(330.0, abs=0.5)
    assert figures["line_ps"] == pytest.approx(2000.0, abs=0.5)
    assert figures["even_ps"] == pytest.approx(2330.0, abs=0.5)
    assert figures["odd_ps"] == pytest.approx(2330.0, abs=0.5)
    assert figures["line_ma"] == pytest.approx(3.5, abs=1e-6)
    assert figures["receiver_ma"] == pytest.approx(3.4, abs=1e-6)


def test_late_odd_line_shows_in_odd_delay_and_phase():
    figures = deskew_sweep.code_figures(table(odd_extra=12e-12))
    assert figures["odd_ps"] == pytest.approx(2342.0, abs=0.5)
    assert figures["even_ps"] == pytest.approx(2330.0, abs=0.5)
    assert figures["phase_ps"] == pytest.approx(12.0, abs=0.5)


def test_pulse_swallowed_before_the_tag_is_harmless():
    figures = deskew_sweep.code_figures(table(drop=1))
    assert figures["line_ps"] == pytest.approx(2000.0, abs=0.5)


def test_run_too_short_after_the_tag_raises():
    short = {name: values[: len(values) * 7 // 10] for name, values in table(line=2600e-12).items()}
    with pytest.raises(ValueError):
        deskew_sweep.code_figures(short)


def test_missing_code_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        deskew_sweep.analyse(tmp_path)


def code(even, odd, phase=0.0, skew=0.0):
    return {"even_ps": even, "odd_ps": odd, "receiver_ps": 300.0, "phase_ps": phase, "skew_ps": skew,
            "line_ma": 3.0, "receiver_ma": 3.4}


def test_summary_takes_the_worse_clock_in_both_orders():
    smooth = [10.0 * index for index in range(8)]
    jumpy = [0.0, 10.0, 20.0, 45.0, 50.0, 60.0, 70.0, 72.0]
    for even, odd in ((smooth, jumpy), (jumpy, smooth)):
        summary = deskew_sweep.summarise([code(e, o) for e, o in zip(even, odd)])
        assert summary["step_ps"] == 25.0
        assert summary["range_ps"] == 70.0
        assert summary["smallest_step_ps"] == 2.0
        assert summary["monotonic"] is True


def test_summary_keeps_the_sign_of_the_largest_phase_and_skew():
    codes = [code(0.0, 0.0, phase=3.0, skew=-1.0), code(10.0, 10.0, phase=-7.0, skew=4.0)]
    summary = deskew_sweep.summarise(codes)
    assert summary["phase_ps"] == -7.0
    assert summary["skew_ps"] == 4.0
    summary = deskew_sweep.summarise(codes[::-1])
    assert summary["phase_ps"] == -7.0


def test_summary_flags_a_backward_step_on_either_clock():
    codes = [code(0.0, 0.0), code(10.0, 12.0), code(20.0, 11.0)]
    assert deskew_sweep.summarise(codes)["monotonic"] is False
