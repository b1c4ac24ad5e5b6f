# ---------------------------------------------------------------------------
# test_edge_modes.py    mode switch time and 4 mA run of the select bench
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import edge  # noqa: E402
import measure  # noqa: E402

UI     = 250e-12
STEP   = 1e-12
EDGE   = 40e-9
HIGH   = 8e-3
LOW    = 4e-3
SUPPLY = 1.8
PRE, POST = 16, 10
START  = PRE * UI


# ---------------------------------------------------------------------------
# Waveforms with known answers
# ---------------------------------------------------------------------------
def supply(falling, tau, stop=70e-9, ripple=0.1, mode_edges=None):
    """Ground current stepping between 8 and 4 mA at EDGE and settling with time constant tau.

    Every clock crossing (each UI) takes ripple of the current away for 40 ps,
    ten times the settling band, so only whole clock periods average it out.
    """
    time = numpy.arange(0, stop, STEP)
    start, final = (HIGH, LOW) if falling else (LOW, HIGH)
    after = final + (start - final) * numpy.exp(-numpy.clip(time - EDGE, 0, None) / tau)
    current = numpy.where(time < EDGE, start, after)
    current = current * (1 - ripple * (numpy.mod(time, UI) < 40e-12))
    levels = (SUPPLY, 0.0) if falling else (0.0, SUPPLY)
    knots = mode_edges or [EDGE]
    mode = numpy.full(time.size, levels[0])
    for index, moment in enumerate(knots):
        mode = numpy.where(time >= moment, levels[(index + 1) % 2], mode)
    return time, current, mode


def settled_window(tau, final=LOW):
    """Start of the first clock period after EDGE from which each period's mean lies within 1 % of final.

    The mean over [a, a + T] of a decay from 4 mA is 4 mA * exp(-a / tau) * (1 - exp(-T / tau)) * tau / T.
    """
    period = 2 * UI
    factor = (1 - math.exp(-period / tau)) * tau / period
    reach = tau * math.log((HIGH - LOW) * factor / (0.01 * final))
    return math.ceil(reach / period - 1e-9) * period


def pads(rise, fall):
    """PRBS7 pad waveforms with linear edges of the given 0-100 % lengths, 200 mV a side."""
    period = measure.prbs7()
    bits = [int(period[index % 127]) for index in range(PRE + 127 + POST)]
    knots = [(0.0, 0.2 if bits[0] else -0.2)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            length = rise if bits[index] else fall
            boundary = index * UI + 100e-12
            knots += [(boundary - length / 2, -0.2 if bits[index] else 0.2),
                      (boundary + length / 2, 0.2 if bits[index] else -0.2)]
    time = numpy.arange(0, len(bits) * UI + 200e-12, STEP)
    diff = numpy.interp(time, *zip(*knots))
    return time, 1.7 + diff / 2, 1.7 - diff / 2


def write(path, header, *columns):
    rows = "".join("  ".join(f"{value:.8e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(header) + "\n" + rows)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("falling, tau", [(True, 0.5e-9), (True, 2e-9), (False, 1e-9), (False, 3e-9)])
def test_switch_time(falling, tau):
    found = edge.mode_switch(*supply(falling, tau), falling=falling)
    assert found["settle"] == pytest.approx(settled_window(tau, LOW if falling else HIGH), abs=1e-12)
    start, final = (HIGH, LOW) if falling else (LOW, HIGH)
    assert found["before"] == pytest.approx(start * (1 - 0.1 * 40 / 250), rel=1e-3)
    assert found["after"] == pytest.approx(final * (1 - 0.1 * 40 / 250), rel=1e-3)


def test_slower_settling_takes_longer():
    fast = edge.mode_switch(*supply(False, 1e-9), falling=False)["settle"]
    slow = edge.mode_switch(*supply(False, 2e-9), falling=False)["settle"]
    assert slow == pytest.approx(settled_window(2e-9, HIGH), abs=1e-12)
    assert slow > 1.8 * fast


# ---------------------------------------------------------------------------
# Switches that must fail
# ---------------------------------------------------------------------------
def test_mode_in_the_other_direction_raises():
    with pytest.raises(measure.MeasureError, match="exactly once"):
        edge.mode_switch(*supply(True, 1e-9), falling=False)


def test_current_against_the_mode_raises():
    time, current, mode = supply(False, 1e-9)
    with pytest.raises(measure.MeasureError, match="does not fall with"):
        edge.mode_switch(time, current, SUPPLY - mode, falling=True)


def test_mode_switching_twice_raises():
    with pytest.raises(measure.MeasureError, match="exactly once"):
        edge.mode_switch(*supply(True, 1e-9, mode_edges=[EDGE, 50e-9]), falling=True)


def test_mode_that_never_moves_raises():
    time, current, mode = supply(True, 1e-9)
    with pytest.raises(measure.MeasureError, match="not a switch"):
        edge.mode_switch(time, current, numpy.full(time.size, SUPPLY), falling=True)


def test_run_ending_before_the_current_settles_raises():
    # settled from 44 ns, less than two quiet nanoseconds before the end
    assert settled_window(1e-9, HIGH) == pytest.approx(4e-9)
    with pytest.raises(measure.MeasureError, match="before the run ends"):
        edge.mode_switch(*supply(False, 1e-9, stop=45.5e-9), falling=False)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def write_runs(folder, skip=None):
    files = {
        edge.PADS:       (["time", "v(padp)", "v(padn)"], pads(50e-12, 100e-12)),
        edge.PADS_LOW:   (["time", "v(padp)", "v(padn)"], pads(120e-12, 80e-12)),
        edge.SUPPLY:     (["time", "i(vselvss)", "v(mode)"], supply(True, 0.5e-9, stop=48e-9)),
        edge.SUPPLY_LOW: (["time", "i(vselvss)", "v(mode)"], supply(False, 2e-9)),
    }
    for name, (header, columns) in files.items():
        if name != skip:
            write(folder / name, header, *columns)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_command_prints_both_modes(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edge.main(["--start", str(START), "--modes"]) == 0
    figures = printed(capsys)
    assert float(figures["edge_ps"]) == pytest.approx(60.0, abs=0.2)
    assert float(figures["edge_rise_ps"]) == pytest.approx(30.0, abs=0.2)
    assert float(figures["edge_4ma_ps"]) == pytest.approx(72.0, abs=0.2)
    assert float(figures["edge_rise_4ma_ps"]) == pytest.approx(72.0, abs=0.2)
    assert float(figures["edge_fall_4ma_ps"]) == pytest.approx(48.0, abs=0.2)
    assert figures["edges_4ma"] == "64"
    assert float(figures["switch_to_4ma_ns"]) == pytest.approx(settled_window(0.5e-9) * 1e9, abs=0.01)
    assert float(figures["switch_to_8ma_ns"]) == pytest.approx(settled_window(2e-9, HIGH) * 1e9, abs=0.01)
    assert float(figures["current_8ma_ma"]) == pytest.approx(8 * 0.984, abs=0.002)
    assert float(figures["current_4ma_ma"]) == pytest.approx(4 * 0.984, abs=0.002)


def test_command_without_modes_reads_the_pads_alone(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, skip=edge.SUPPLY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edge.main(["--start", str(START)]) == 0
    assert "switch_to_4ma_ns" not in printed(capsys)


@pytest.mark.parametrize("skip", [edge.PADS_LOW, edge.SUPPLY, edge.SUPPLY_LOW])
def test_missing_mode_file_fails(tmp_path, monkeypatch, skip):
    write_runs(tmp_path, skip=skip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edge.main(["--start", str(START), "--modes"]) == 1


def test_swapped_supply_files_fail(tmp_path, monkeypatch):
    write_runs(tmp_path)
    first, second = tmp_path / edge.SUPPLY, tmp_path / edge.SUPPLY_LOW
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edge.main(["--start", str(START), "--modes"]) == 1


@pytest.mark.parametrize("text", ["", " time  i(vselvss)\n 0  1e-3\n", " time  i(vselvss)  v(mode)\n 0  1e-3  x\n",
                                  " time  v(padp)  v(padn)\n 0  1.7  1.7\n 1e-12  1.7  1.7\n"])
def test_garbled_supply_file_fails(tmp_path, text):
    path = tmp_path / edge.SUPPLY
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        edge.read_supply(path)
