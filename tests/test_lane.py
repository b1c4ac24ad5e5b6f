# ---------------------------------------------------------------------------
# test_lane.py    lane bench stimulus, phases, code choice and replay events
# ---------------------------------------------------------------------------
import pathlib
import re
import runpy
import sys

import numpy
import pytest
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import lane_decks as decks  # noqa: E402

UI = lane.UI
WORD = lane.WORD_CLOCK


# ---------------------------------------------------------------------------
# Phase and wrap
# ---------------------------------------------------------------------------
def test_phase_of_edges_with_known_offset():
    moments = 37e-12 + numpy.arange(20) * UI
    assert decks.phase(moments, UI) == pytest.approx(37e-12, abs=1e-15)


def test_phase_across_the_period_boundary():
    # edges scattered just either side of a UI boundary average to the boundary
    moments = numpy.arange(20) * UI + numpy.where(numpy.arange(20) % 2, 3e-12, -3e-12)
    assert decks.wrap(decks.phase(moments, UI)) == pytest.approx(0.0, abs=1e-15)


def test_phase_without_edges_fails():
    with pytest.raises(decks.LaneError):
        decks.phase([], UI)


def test_wrap_keeps_sign_and_folds():
    assert decks.wrap(30e-12) == pytest.approx(30e-12)
    assert decks.wrap(-30e-12) == pytest.approx(-30e-12)
    assert decks.wrap(220e-12) == pytest.approx(-30e-12)
    assert decks.wrap(-220e-12) == pytest.approx(30e-12)


# ---------------------------------------------------------------------------
# Trained trims
# ---------------------------------------------------------------------------
def test_trim_bits_put_the_magnitude_low_and_the_sign_last():
    # 0x45: magnitude 5 (bits 0 and 2) with the sign set
    assert decks.trim_bits(0x45, "vdd") == ["vdd", "0", "vdd", "0", "0", "0", "vdd"]
    assert decks.trim_bits(0x05, "vdd") == ["vdd", "0", "vdd", "0", "0", "0", "0"]
    assert decks.trim_bits(0, "vdd") == ["0"] * 7


def test_trim_bits_refuse_a_code_outside_seven_bits():
    for value in (-1, 128):
        with pytest.raises(decks.LaneError):
            decks.trim_bits(value, "vdd")


def test_deck_wires_even_and_odd_trims_apart(tmp_path):
    config = tomllib.loads((decks.ROOT / "signoff/lane.toml").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((decks.ROOT / cell["schematic"]).read_text() for cell in config["cell"]))
    path, _ = decks.deck("short", "skew", tmp_path / "header.spice", netlist, 1.8, 0,
                        10e-9, tmp_path / "deck", "optran", trims=(0x41, 0x02), tail_ma=4)
    line = next(line for line in path.read_text().splitlines() if line.startswith("xrxw"))
    nodes = line.split()
    # pads, clock pair and six code bits come first
    even, odd = nodes[11:18], nodes[18:25]
    assert even == ["vrxd", "0", "0", "0", "0", "0", "vrxd"]
    assert odd == ["0", "vrxd", "0", "0", "0", "0", "0"]


# ---------------------------------------------------------------------------
# Halves as PWL
# ---------------------------------------------------------------------------
def pwl_points(line):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def test_halves_drive_each_bit_at_its_word_clock():
    halves = [0x0001, 0x8000, 0x8001, 0x0000]
    lines = decks.half_sources(halves, 1e-9, 1.8)
    sources = [line for line in lines if line.startswith("vd")]
    assert len(sources) == 16
    for bit, line in enumerate(sources):
        assert line.startswith(f"vd{bit} d{bit}_a 0 ")
        times, volts = pwl_points(line)
        assert numpy.all(numpy.diff(times) > 0)
        for index, half in enumerate(halves):
            moment = 1e-9 + index * WORD + decks.HALF_EDGE + 1e-12
            assert numpy.interp(moment, times, volts) == pytest.approx(1.8 * ((half >> bit) & 1))
    # bit 0 rises at the first word clock and bit 15 only at the second
    times, volts = pwl_points(sources[0])
    assert numpy.interp(1e-9 - 1e-12, times, volts) == 0.0
    times, volts = pwl_points(sources[15])
    assert numpy.interp(1e-9 + WORD - 1e-12, times, volts) == 0.0


def test_halves_reach_the_tree_through_the_kit_buffers():
    lines = decks.half_sources([0x1234], 0.0, 1.8)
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


# ---------------------------------------------------------------------------
# Neighbour drive
# ---------------------------------------------------------------------------
def alternating(time, rise, fall, low=-0.2, high=0.2, delay=30e-12):
    """Raised-cosine 1010 waveform with the given 20-80 % rise and fall times."""
    span = numpy.pi / (numpy.pi - 2 * numpy.arccos(0.6))
    wave = numpy.full_like(time, low)
    for index in range(int(time[-1] / UI) + 1):
        moment = delay + index * UI
        rising = index % 2 == 0
        length = (rise if rising else fall) * span
        ramp = numpy.clip((time - moment) / length, 0, 1)
        shape = 0.5 * (1 - numpy.cos(numpy.pi * ramp))
        before = low if rising else high
        after = high if rising else low
        wave = numpy.where(time >= moment, before + (after - before) * shape, wave)
    return wave


def test_edge_time_of_a_raised_cosine():
    time = numpy.arange(0, 20 * UI, 1e-12)
    assert decks.edge_time(time, alternating(time, 40e-12, 40e-12), 2 * UI, 18 * UI) == pytest.approx(40e-12, abs=0.5e-12)
    assert decks.edge_time(time, alternating(time, 80e-12, 80e-12), 2 * UI, 18 * UI) == pytest.approx(80e-12, abs=0.5e-12)


def test_edge_time_averages_rise_and_fall_in_either_order():
    time = numpy.arange(0, 20 * UI, 1e-12)
    slow_rise = decks.edge_time(time, alternating(time, 60e-12, 30e-12), 2 * UI, 18 * UI)
    slow_fall = decks.edge_time(time, alternating(time, 30e-12, 60e-12), 2 * UI, 18 * UI)
    assert slow_rise == pytest.approx(45e-12, abs=1e-12)
    assert slow_fall == pytest.approx(45e-12, abs=1e-12)


def test_edge_time_of_an_inverted_wave_is_the_same():
    time = numpy.arange(0, 20 * UI, 1e-12)
    wave = alternating(time, 40e-12, 40e-12)
    assert decks.edge_time(time, -wave, 2 * UI, 18 * UI) == pytest.approx(40e-12, abs=0.5e-12)


def test_edge_time_of_a_ramp_counts_20_to_80():
    # 50 ps linear ramps give 30 ps from 20 to 80 %
    time = numpy.arange(0, 20 * UI, 1e-12)
    wave = numpy.clip(((time % (2 * UI)) - 20e-12) / 50e-12, 0, 1)
    wave = numpy.where((time % (2 * UI)) < UI, wave, 1 - numpy.clip(((time % (2 * UI)) - UI - 20e-12) / 50e-12, 0, 1))
    assert decks.edge_time(time, wave, 2 * UI, 18 * UI) == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_time_fails_without_edges_or_on_bad_input():
    time = numpy.arange(0, 20 * UI, 1e-12)
    with pytest.raises(decks.LaneError):
        decks.edge_time(time, numpy.zeros_like(time), 2 * UI, 18 * UI)
    with pytest.raises(decks.LaneError):
        decks.edge_time(time, numpy.where(time > 10 * UI, 0.2, -0.2), 2 * UI, 18 * UI)
    wave = alternating(time, 40e-12, 40e-12)
    wave[500] = numpy.nan
    with pytest.raises(decks.measure.MeasureError):
        decks.edge_time(time, wave, 2 * UI, 18 * UI)
    with pytest.raises(decks.measure.MeasureError):
        decks.edge_time(time, alternating(time, 40e-12, 40e-12), 2 * UI, 30 * UI)


def operating_point(vdd, source, load, channel, drain_p, drain_n):
    """Pad voltages and pull-up currents of a select with drain currents into a resistive route."""
    values = {}
    for side, drain in (("p", drain_p), ("n", drain_n)):
        # the drain current splits between the source pull-up and the channel plus far termination
        near_drop = drain * source * (channel + load) / (source + channel + load)
        far_current = near_drop / (channel + load)
        values[f"v(s{side})"] = vdd - near_drop
        values[f"v(f{side})"] = vdd - far_current * load
        values[f"near{side}"] = near_drop / source
        values[f"far{side}"] = far_current
    values["i(vmsel)"] = values.pop("nearp") + values.pop("nearn")
    values["i(vmfar)"] = values.pop("farp") + values.pop("farn")
    return values


def test_select_drive_at_full_steering():
    drive = lane.select_drive(1.8, operating_point(1.8, 50.0, 50.0, 0.0, 8e-3, 0.0))
    assert drive["tail"] == pytest.approx(8e-3)
    assert drive["source"] == pytest.approx(50.0)
    assert drive["load"] == pytest.approx(50.0)
    assert drive["swing"] == pytest.approx(0.4)


def test_select_drive_through_a_resistive_route():
    # ss-like values: 61 ohm source, 60.6 ohm far end, 22.7 ohm of line, 7.4 mA tail
    drive = lane.select_drive(1.71, operating_point(1.71, 61.0, 60.6, 22.7, 0.0, 7.4e-3))
    assert drive["tail"] == pytest.approx(7.4e-3)
    assert drive["source"] == pytest.approx(61.0)
    assert drive["load"] == pytest.approx(60.6)
    assert drive["swing"] == pytest.approx(61.0 * 7.4e-3)


def test_select_drive_of_a_partly_steered_tail_in_either_order():
    one = lane.select_drive(1.8, operating_point(1.8, 50.0, 50.0, 10.0, 5e-3, 3e-3))
    other = lane.select_drive(1.8, operating_point(1.8, 50.0, 50.0, 10.0, 3e-3, 5e-3))
    assert one["swing"] == pytest.approx(0.1)
    assert other["swing"] == pytest.approx(0.1)
    assert one["tail"] == pytest.approx(8e-3)


def test_select_drive_fails_without_current():
    values = operating_point(1.8, 50.0, 50.0, 0.0, 8e-3, 0.0)
    values["i(vmfar)"] = 0.0
    with pytest.raises(decks.LaneError):
        lane.select_drive(1.8, values)
    values = operating_point(1.8, 50.0, 50.0, 0.0, 8e-3, 0.0)
    values["i(vmsel)"] = -values["i(vmsel)"]
    with pytest.raises(decks.LaneError):
        lane.select_drive(1.8, values)
    with pytest.raises(KeyError):
        lane.select_drive(1.8, {"i(vmsel)": 1e-3, "i(vmfar)": 1e-3})


def test_printed_values_are_read_once_each():
    log = "Circuit: x\nv(sp) = 1.573869e+00\ni(vmsel) = 4.490633e-03\n"
    assert decks.printed(log, ["v(sp)", "i(vmsel)"]) == {"v(sp)": 1.573869, "i(vmsel)": 4.490633e-03}


def test_printed_values_fail_when_missing_repeated_or_garbled():
    with pytest.raises(decks.LaneError):
        decks.printed("v(sp) = 1.5\n", ["v(sp)", "v(sn)"])
    with pytest.raises(decks.LaneError):
        decks.printed("v(sp) = 1.5\nv(sp) = 1.6\n", ["v(sp)"])
    with pytest.raises(decks.LaneError):
        decks.printed("v(sp) = 1.5e+0x\n", ["v(sp)"])
    with pytest.raises(decks.LaneError):
        decks.printed("v(sp) = nan\n", ["v(sp)"])


def test_match_edge_inverts_the_pad_response():
    edges = numpy.arange(10e-12, 95e-12, 5e-12)
    pads = numpy.sqrt(edges ** 2 + (20e-12) ** 2)
    assert lane.match_edge(numpy.sqrt(40e-12 ** 2 + 20e-12 ** 2), edges, pads) == pytest.approx(40e-12, abs=0.3e-12)
    assert lane.match_edge(numpy.sqrt(80e-12 ** 2 + 20e-12 ** 2), edges, pads) == pytest.approx(80e-12, abs=0.3e-12)


def test_match_edge_fails_out_of_range_or_on_bad_trials():
    edges = [10e-12, 20e-12, 30e-12]
    with pytest.raises(decks.LaneError):
        lane.match_edge(5e-12, edges, [15e-12, 22e-12, 31e-12])
    with pytest.raises(decks.LaneError):
        lane.match_edge(40e-12, edges, [15e-12, 22e-12, 31e-12])
    with pytest.raises(decks.LaneError):
        lane.match_edge(20e-12, edges, [15e-12, 31e-12, 22e-12])
    with pytest.raises(decks.LaneError):
        lane.match_edge(20e-12, edges, [15e-12, 22e-12])
    with pytest.raises(decks.LaneError):
        lane.match_edge(20e-12, edges, [15e-12, numpy.nan, 31e-12])


def test_neighbour_phase_against_the_victim():
    time = numpy.arange(0, 40 * UI, 1e-12)
    victim = alternating(time, 40e-12, 40e-12, delay=30e-12)
    late = alternating(time, 40e-12, 40e-12, delay=75e-12)
    early = alternating(time, 40e-12, 40e-12, delay=10e-12)
    assert lane.neighbour_phase(time, victim, [late], 4 * UI, 36 * UI) == pytest.approx(45e-12, abs=0.5e-12)
    assert lane.neighbour_phase(time, victim, [early], 4 * UI, 36 * UI) == pytest.approx(-20e-12, abs=0.5e-12)


def test_neighbour_phase_takes_the_furthest_in_either_order():
    time = numpy.arange(0, 40 * UI, 1e-12)
    victim = alternating(time, 40e-12, 40e-12, delay=30e-12)
    near = alternating(time, 40e-12, 40e-12, delay=40e-12)
    far = alternating(time, 40e-12, 40e-12, delay=-10e-12)
    assert lane.neighbour_phase(time, victim, [near, far], 4 * UI, 36 * UI) == pytest.approx(-40e-12, abs=0.5e-12)
    assert lane.neighbour_phase(time, victim, [far, near], 4 * UI, 36 * UI) == pytest.approx(-40e-12, abs=0.5e-12)


def test_neighbour_phase_fails_without_crossings_or_neighbours():
    time = numpy.arange(0, 40 * UI, 1e-12)
    victim = alternating(time, 40e-12, 40e-12)
    with pytest.raises(decks.LaneError):
        lane.neighbour_phase(time, victim, [], 4 * UI, 36 * UI)
    with pytest.raises(decks.LaneError):
        lane.neighbour_phase(time, victim, [numpy.full_like(time, 0.1)], 4 * UI, 36 * UI)
    with pytest.raises(decks.measure.MeasureError):
        lane.neighbour_phase(time, victim, [victim[:-5]], 4 * UI, 36 * UI)


def source_values(line):
    """Offset, half swing and ramp table of one side of a neighbour B-source."""
    offset, half, table = re.search(r"v=([\d.]+) [-+] ([\d.]+) \* \(1 - cos\([\d.]+ \* pwl\(time, (.*)\)\)\)", line).groups()
    numbers = [float(value) for value in table.split(",")]
    return float(offset), float(half), numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def test_neighbour_drivers_take_the_corner_drive_and_start():
    drive = {"swing": 0.454, "edge": 53e-12, "source": 61.0, "load": 60.6}
    lines = decks.neighbour_drivers("nd", (0x15, 0x2A), 1.71, 40, 175e-12, True, drive)
    true_side = next(line for line in lines if line.startswith("bndap "))
    offset, half, times, ramp = source_values(true_side)
    assert offset == pytest.approx(1.71 - 0.454)
    assert half == pytest.approx(0.227)
    # every change starts on the shifted bit grid and lasts the raised cosine of a 53 ps edge
    starts = times[1:-1:2]
    assert numpy.allclose(((starts - 175e-12) / UI + 0.5) % 1, 0.5, atol=1e-6)
    assert numpy.allclose(times[2:-1:2] - starts, 53e-12 * numpy.pi / (numpy.pi - 2 * numpy.arccos(0.6)), atol=1e-15)
    assert "rndasp ndasp ndaip 61.000" in lines
    assert "rndatn ndaon vbench 60.600" in lines


def test_neighbour_drivers_default_to_the_tt_bench_values():
    lines = decks.neighbour_drivers("nc", (0x33, 0x4C), 1.8, 40, 0.0, False)
    assert f"vncap ncasp 0 {1.8 - decks.DRIVER_SWING / 2:.4f}" in lines
    assert f"rncbsn ncbsn ncbin {decks.SOURCE_OHMS:.3f}" in lines
    assert f"rncbtp ncbop vbench {decks.SOURCE_OHMS:.3f}" in lines


def test_trial_deck_gives_each_edge_its_own_route(tmp_path):
    drive = {"swing": 0.383, "source": 50.4, "load": 50.0}
    path, vectors = lane.trial_deck(drive, 1.8, [20e-12, 40e-12], tmp_path)
    text = path.read_text()
    assert len(re.findall(r"(?m)^x\w+ .* chan_long$", text)) == 2
    assert "rt1sp t1sp t1ip 50.400" in text
    assert "rt1tn t1on vdd 50.000" in text
    assert vectors == ["v(t0ip)-v(t0in)", "v(t0op)-v(t0on)", "v(t1ip)-v(t1in)", "v(t1op)-v(t1on)"]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
class Stopped(Exception):
    pass


def test_bench_args_defaults(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = decks.bench_args("build/lane", [])
    assert args.corner == "tt"
    assert args.route == lane.ROUTES
    assert args.out == tmp_path / "build/lane/tt"
    assert args.out.is_dir()


def test_bench_args_take_corner_routes_and_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    args = decks.bench_args("build/lane", ["--corner", "ss", "--route", "long", "--route", "short"])
    assert args.route == ["long", "short"]
    assert args.out == tmp_path / "build/lane/ss"
    args = decks.bench_args("build/lane", ["--out", str(tmp_path / "here")])
    assert args.out == tmp_path / "here"


def test_signoff_folder_wins_over_out(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    args = decks.bench_args("build/lane", ["--out", str(tmp_path / "here")])
    assert args.out == tmp_path / "signoff"
    assert args.out.is_dir()


def test_bench_args_refuse_an_unknown_route(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        decks.bench_args("build/lane", ["--route", "medium"])


def test_lane_main_writes_under_build_lane(tmp_path, monkeypatch):
    def stop(args):
        raise Stopped(args)
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.setattr(decks, "corner_files", stop)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--corner", "ff"])
    with pytest.raises(Stopped) as stopped:
        lane.main()
    assert stopped.value.args[0].out == tmp_path / "build/lane/ff"


def model_failures():
    import model_bench
    return [model_bench.ModelBenchError("no edge in the edge run"), model_bench.ModelError("garbled inputs"),
            model_bench.decks.LaneError("ngspice failed on line.sp")]


@pytest.mark.parametrize("failure", model_failures(), ids=lambda error: type(error).__name__)
def test_lane_script_reports_a_model_failure_and_exits_nonzero(failure, tmp_path, monkeypatch, capsys):
    import model_bench

    def fail(*args, **kwargs):
        raise failure
    monkeypatch.setattr(model_bench, "characterise", fail)
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("VDD", "1.8"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["lane.py"])
    with pytest.raises(SystemExit) as stopped:
        runpy.run_path(str(decks.ROOT / "bench/lane.py"), run_name="__main__")
    assert stopped.value.code == 1
    assert capsys.readouterr().err == f"lane failed: {failure}\n"


# ---------------------------------------------------------------------------
# Control block
# ---------------------------------------------------------------------------
def test_control_saves_each_node_once_sorted(tmp_path):
    lines = decks.control(["v(b)-v(a)", "i(vclk)", "v(xrxw.dck)", "v(a)"], tmp_path, ["option klu", "tran 1p 1n"])
    assert lines[:4] == ["", ".control", "set num_threads=1", "save i(vclk) v(a) v(b) v(xrxw.dck)"]
    assert lines[4:] == ["option klu", "tran 1p 1n", f"wrdata {tmp_path}/wave.txt v(b)-v(a) i(vclk) v(xrxw.dck) v(a)",
                         ".endc", ".end"]


def test_control_saves_what_the_print_lines_read(tmp_path):
    lines = decks.control(["v(sp)-v(sn)"], tmp_path, ["op", "print v(sp) v(fp) i(vmsel)", "tran 1p 4n 0 2p"])
    assert lines == ["", ".control", "set num_threads=1", "save i(vmsel) v(fp) v(sn) v(sp)", "op",
                     "print v(sp) v(fp) i(vmsel)", "tran 1p 4n 0 2p", f"wrdata {tmp_path}/wave.txt v(sp)-v(sn)",
                     ".endc", ".end"]


# ---------------------------------------------------------------------------
# Vectors by name
# ---------------------------------------------------------------------------
def test_named_vectors_follow_the_names_not_the_deck():
    waves = {"v(a)": numpy.zeros(3), "v(b)": numpy.ones(3), "v(c)-v(d)": numpy.full(3, 2.0)}
    found = decks.named_vectors(waves, ["v(c)-v(d)", "v(a)"])
    assert [float(wave[0]) for wave in found] == [2.0, 0.0]


def test_named_vectors_fail_on_a_missing_vector():
    waves = {"v(a)": numpy.zeros(3)}
    with pytest.raises(decks.LaneError, match=r"v\(q7\)"):
        decks.named_vectors(waves, ["v(a)", "v(q7)"])


def test_model_eye_needs_the_neighbour_pads():
    time = numpy.arange(0, 10e-9, 1e-12)
    waves = {"v(dtp)-v(dtn)": numpy.zeros_like(time), "v(ndaip)-v(ndain)": numpy.zeros_like(time)}
    with pytest.raises(decks.LaneError, match="ndbip"):
        lane.model_eye({"neighbour_swing": 0.4}, time, waves, "long", 1e-9, 3e-9, 9e-9)
    with pytest.raises(decks.LaneError, match="dtp"):
        lane.model_eye({}, time, {}, "short", 1e-9, 3e-9, 9e-9)


def test_waveform_reads_vectors_by_name(tmp_path):
    time = numpy.arange(100) * 1e-12
    numpy.savetxt(tmp_path / "wave.txt", numpy.column_stack([time, time * 2, time, time * 3]))
    time_axis, waves = decks.waveform(tmp_path, ["v(a)", "v(b)-v(c)"])
    assert numpy.array_equal(time_axis, time)
    assert list(waves) == ["v(a)", "v(b)-v(c)"]
    assert waves["v(b)-v(c)"][10] == pytest.approx(30e-12)


def test_waveform_fails_on_a_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(decks.LaneError, match="cannot be read"):
        decks.waveform(tmp_path, ["v(a)"])
    time = numpy.arange(100) * 1e-12
    numpy.savetxt(tmp_path / "wave.txt", numpy.column_stack([time, time]))
    with pytest.raises(decks.LaneError, match="not 2 vectors"):
        decks.waveform(tmp_path, ["v(a)", "v(b)"])
    (tmp_path / "wave.txt").write_text("0 1\n1e-12 nonsense\n")
    with pytest.raises(decks.LaneError, match="cannot be read"):
        decks.waveform(tmp_path, ["v(a)"])


def slice_netlist(folder):
    config = tomllib.loads((decks.ROOT / "signoff/lane.toml").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("".join((decks.ROOT / cell["schematic"]).read_text() for cell in config["cell"]))
    return netlist


def test_phase_run_deck_writes_what_the_phase_run_reads(tmp_path):
    path, vectors = decks.deck("long", "skew", tmp_path / "header.spice", slice_netlist(tmp_path), 1.8, 0, 10e-9,
                               tmp_path / "deck", "optran", tail_ma=8)
    written = next(line for line in path.read_text().splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == vectors
    waves = dict.fromkeys(written, numpy.zeros(1))
    assert len(decks.named_vectors(waves, ["v(drp)-v(drn)", "v(xrxw.dck)", "v(dtp)-v(dtn)"])) == 3


def cosine_table(line):
    numbers = [float(value) for value in re.search(r"pwl\(time, (.*?)\)\)\)", line)[1].split(",")]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def test_probe_deck_is_the_run_deck_until_the_first_half(tmp_path):
    netlist, header = slice_netlist(tmp_path), tmp_path / "header.spice"
    drive = {"swing": 0.45, "edge": 50e-12, "source": 61.0, "load": 60.0, "start": 120e-12}
    first = 2.65e-9
    written = {}
    for name, stop, halves in (("probe", decks.PROBE_STOP, []), ("lane", first + lane.RUN_UI * UI, [0x1234, 0x8001])):
        path, _ = decks.deck("long", "lane", header, netlist, 1.8, 17, stop, tmp_path / name, "optran", halves=halves,
                             first=first if halves else 0.0, neighbours=drive, trims=(64, 64), tail_ma=8)
        written[name] = path.read_text().replace(str(tmp_path / name), "FOLDER").splitlines()
    assert len(written["probe"]) == len(written["lane"])
    grid = numpy.arange(0, decks.PROBE_STOP, 1e-12)
    for probe, run in zip(written["probe"], written["lane"]):
        if probe == run:
            continue
        name = probe.split()[0]
        if name.startswith("vd"):
            assert probe.endswith("pwl(0.0000000e+00 0.0000)")
            times, volts = pwl_points(run)
            assert times[1] >= first - 1e-15 and not volts[:2].any()
        elif name.startswith("bn"):
            # the neighbours' tables run longer in the whole run and agree up to the probe's stop
            assert numpy.array_equal(numpy.interp(grid, *cosine_table(probe)), numpy.interp(grid, *cosine_table(run)))
        else:
            assert name == "tran"


@pytest.mark.parametrize("kind", lane.ROUTES)
def test_lane_deck_writes_every_vector_the_run_reads(tmp_path, kind):
    config = tomllib.loads((decks.ROOT / "signoff/lane.toml").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((decks.ROOT / cell["schematic"]).read_text() for cell in config["cell"]))
    path, vectors = decks.deck(kind, "lane", tmp_path / "header.spice", netlist, 1.8, 0, 10e-9, tmp_path / "deck",
                              "optran", halves=[0x1234, 0x5678], first=2e-9, tail_ma=decks.ROUTE_MA[kind])
    written = next(line for line in path.read_text().splitlines() if line.startswith("wrdata")).split()[2:]
    assert written == vectors
    waves = dict.fromkeys(written, numpy.zeros(1))
    names = [*decks.LANE_COLUMNS.values(), *[f"v(q{bit})" for bit in range(16)], "v(dtp)-v(dtn)"]
    if kind == "long":
        names += [f"v(nd{side}ip)-v(nd{side}in)" for side in "ab"]
        names += [f"v({prefix}{side}op)-v({prefix}{side}on)" for prefix in ("nd", "nc") for side in "ab"]
    assert len(decks.named_vectors(waves, names)) == len(names)


# ---------------------------------------------------------------------------
# Extracted cells named in the eye plot
# ---------------------------------------------------------------------------
EXTRACTED_NETLIST = """* The cells of bench lane
* tx_select, extracted by Magic
.subckt tx_select d0p d0n d1p d1n ckp ckn padp padn ibias mode vdd vss
.ends tx_select
* rx_term, extracted by Magic
.subckt rx_term inp inn outp outn vdd vss
.ends rx_term
.subckt bias iref vdd vss
* tx_mux2 extracted elsewhere is only a comment
.ends bias
"""


def test_extracted_cells_read_from_header_comments():
    assert lane.extracted_cells(EXTRACTED_NETLIST) == ["rx_term", "tx_select"]
    assert lane.transistor_label(EXTRACTED_NETLIST) == "transistors, rx_term, tx_select extracted"


def test_schematic_netlist_has_no_extracted_cells():
    text = ".subckt tx_select a b\n* extracted by Magic\n.ends tx_select\n"
    assert lane.extracted_cells(text) == []
    assert lane.transistor_label(text) == "schematic transistors"


# ---------------------------------------------------------------------------
# Mode change
# ---------------------------------------------------------------------------
def characterised_with(names):
    routes = {}
    for index, name in enumerate(names):
        routes[name] = {"code": 20 + index, "trims": (index, 64 + index), "neighbour_swing": 0.4,
                        "phase": {"error": 1e-12, "crossing": 30e-12, "odd": 0.0, "cpu": 100.0 + index}}
    return {"routes": routes, "blocks": {"line": {"delays": numpy.linspace(1e-9, 1.63e-9, 64)}}}


def test_short_route_runs_at_4_ma_after_a_switch_from_8_ma():
    assert decks.ROUTE_MA == {"short": 4, "long": 8}
    assert lane.SWITCH_FROM == {"short": 8}


def test_short_route_starts_at_8_ma_with_that_modes_codes():
    chosen = lane.trained_choice(characterised_with(["short", "short_8ma"]), "short")
    assert (chosen["code"], chosen["trims"], chosen["tail_ma"]) == (20, (0, 64), 4)
    assert chosen["from"] == {"code": 21, "trims": (1, 65), "tail_ma": 8}
    assert chosen["cpu"] == 201.0
    settings = lane.run_settings(chosen, 2.2e-9)
    assert (settings["code"], settings["trims"], settings["tail_ma"]) == (21, (1, 65), 8)
    assert settings["switch"] == {"code": 20, "trims": (0, 64), "tail_ma": 4,
                                  "time": pytest.approx(2.2e-9 + lane.SWITCH_UI * UI)}


def test_long_route_runs_in_its_own_mode_throughout():
    chosen = lane.trained_choice(characterised_with(["long"]), "long")
    assert "from" not in chosen and chosen["cpu"] == 100.0
    settings = lane.run_settings(chosen, 2.2e-9)
    assert settings == {"code": 20, "trims": (0, 64), "tail_ma": 8, "switch": None}


def test_short_route_without_its_8_ma_codes_fails():
    with pytest.raises(decks.LaneError, match="short_8ma"):
        lane.trained_choice(characterised_with(["short"]), "short")


def test_every_run_leaves_the_check_span_after_reset():
    assert decks.LAUNCH_FROM + (lane.RUN_UI - lane.RESET_UI) * UI >= lane.CHECK_SPAN - 1e-15
    assert (lane.SWITCH_RUN_UI - lane.SWITCH_UI - lane.SWITCH_SETTLE_UI) * UI >= lane.CHECK_SPAN - 1e-15
    # 254 bits take 63.5 ns, and the logic's start and its last words in flight at least two word clocks more
    assert lane.CHECK_SPAN >= 254 * UI + 4 * WORD
    assert lane.SWITCH_SETTLE_UI * UI >= 16 * UI


def common_wave(before, after, tau=1e-9, moment=30e-9, stop=80e-9, vdd=1.8, dips=0.03, seed=3):
    """Sum of both pads: a common-mode drop that moves from before to after at moment with time constant tau.

    Each bit boundary of a random pattern where the bit repeats carries a
    40 ps dip of the drop, as the select's tail does at its clock crossings.
    """
    time = numpy.arange(0, stop + 1e-12, 2e-12)
    drop = numpy.where(time < moment, before, after + (before - after) * numpy.exp(-(time - moment) / tau))
    bits = numpy.random.default_rng(seed).integers(0, 2, int(stop / UI) + 1)
    repeat = numpy.repeat(bits[1:] == bits[:-1], int(round(UI / 2e-12)))[:time.size]
    dip = (time % UI) < 40e-12
    drop = numpy.where(dip & numpy.resize(repeat, time.size), drop - dips, drop)
    return time, 2 * (vdd - drop)


@pytest.mark.parametrize("before, after", [(0.104, 0.052), (0.090, 0.050)])
def test_mode_change_gives_the_drops_ratio_and_settling(before, after):
    time, common = common_wave(before, after)
    found = lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 8, 4)
    assert found["before"] == pytest.approx(before, rel=1e-3)
    assert found["after"] == pytest.approx(after, rel=2e-3)
    assert found["ratio"] == pytest.approx(after / before, rel=3e-3)
    # with tau 1 ns the median of the nanosecond from 3 ns lies 3 % off, and that from 4 ns 1.1 %
    assert found["settle"] == pytest.approx(4e-9, abs=1e-15)


def test_mode_change_settling_late_fails():
    time, common = common_wave(0.104, 0.052, tau=2e-9)
    with pytest.raises(decks.LaneError, match="after the receive logic leaves reset"):
        lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 8, 4)
    # the same settling passes with the reset held long enough: 2.3 % off from 7 ns, 1.4 % from 8 ns
    assert lane.mode_change(time, common, 1.8, 30e-9, 46e-9, 80e-9, 8, 4)["settle"] == pytest.approx(8e-9, abs=1e-15)


@pytest.mark.parametrize("after", [0.104, 0.026, 0.070])
def test_mode_change_whose_tail_does_not_halve_fails(after):
    time, common = common_wave(0.104, after)
    with pytest.raises(decks.LaneError, match="did not go from 8 to 4 mA"):
        lane.mode_change(time, common, 1.8, 30e-9, 40e-9, 80e-9, 8, 4)


@pytest.mark.parametrize("from_ma, to_ma, band", [(8, 4, (0.4, 0.6)), (4, 8, (1.6, 2.4))])
def test_tail_ratio_band_follows_the_two_modes(from_ma, to_ma, band):
    assert lane.tail_ratio_band(from_ma, to_ma) == pytest.approx(band, abs=1e-12)


def test_mode_change_from_4_to_8_ma_expects_the_drop_to_double():
    time, common = common_wave(0.052, 0.104)
    found = lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 4, 8)
    assert found["ratio"] == pytest.approx(2.0, rel=3e-3)
    # the same step is half as large against the doubled final drop: 1.5 % off from 3 ns
    assert found["settle"] == pytest.approx(3e-9, abs=1e-15)

    # the same run read as 8 to 4 mA fails, and a halving read as 4 to 8 mA fails
    with pytest.raises(decks.LaneError, match="did not go from 8 to 4 mA"):
        lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 8, 4)
    time, common = common_wave(0.104, 0.052)
    with pytest.raises(decks.LaneError, match="did not go from 4 to 8 mA"):
        lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 4, 8)


@pytest.mark.parametrize("from_ma, to_ma", [(8, 6), (None, 4), ("8", 4), (8.5, 4), (4, 4)])
def test_mode_change_between_garbled_modes_fails(from_ma, to_ma):
    time, common = common_wave(0.104, 0.052)
    with pytest.raises(decks.LaneError):
        lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, from_ma, to_ma)


def test_mode_change_fails_on_pads_above_vdd_or_a_garbled_wave():
    time, common = common_wave(0.104, 0.052)
    with pytest.raises(decks.LaneError, match="above vdd"):
        lane.mode_change(time, common + 0.3, 1.8, 30e-9, 34e-9, 80e-9, 8, 4)
    common[20000] = numpy.nan
    with pytest.raises(decks.measure.MeasureError):
        lane.mode_change(time, common, 1.8, 30e-9, 34e-9, 80e-9, 8, 4)
    with pytest.raises(decks.measure.MeasureError):
        lane.mode_change(time[:-10000], common[:-10000], 1.8, 30e-9, 34e-9, 80e-9, 8, 4)


def test_median_weighs_time_not_simulator_steps():
    # a level of 1 for 80 % of the time and 0 in one dense 20 % stretch
    time = numpy.concatenate([numpy.linspace(0, 8e-9, 9), numpy.linspace(8.001e-9, 10e-9, 2000)])
    value = numpy.where(time < 8e-9 + 1e-15, 1.0, 0.0)
    assert decks.measure.median(time, value, 0.0, 10e-9) == 1.0
    assert decks.measure.median(time, value, 8.5e-9, 10e-9) == 0.0
    with pytest.raises(decks.measure.MeasureError):
        decks.measure.median(time, value, 0.0, 11e-9)


def test_settle_time_with_the_median_passes_over_dips():
    time = numpy.arange(0, 100e-9 + 1e-12, 5e-12)
    value = 1.0 - numpy.exp(-time / 5e-9)
    value = numpy.where((time % 4e-9) < 0.5e-9, value - 0.2, value)
    plain = decks.measure.settle_time(time, value, 0.0, 100e-9, 4e-9, 0.01)
    median = decks.measure.settle_time(time, value, 0.0, 100e-9, 4e-9, 0.01, decks.measure.median)
    # 1 % of the exponential is reached at 23 ns, inside the sixth span
    assert median == pytest.approx(24e-9)
    assert plain == median
    time_dense = numpy.arange(0, 100e-9 + 1e-12, 5e-12)
    varying = numpy.where(((time_dense % 4e-9) < 0.5e-9) & ((time_dense // 4e-9) % 3 == 0), 0.8, 1.0)
    assert decks.measure.settle_time(time_dense, varying, 0.0, 100e-9, 4e-9, 0.01, decks.measure.median) == 0.0
    with pytest.raises(decks.measure.MeasureError):
        decks.measure.settle_time(time_dense, varying, 0.0, 100e-9, 4e-9, 0.01)


def test_switched_probe_is_the_run_deck_until_the_probe_stops(tmp_path):
    netlist, header = slice_netlist(tmp_path), tmp_path / "header.spice"
    chosen = {"code": 25, "trims": (0, 64), "tail_ma": 4, "from": {"code": 22, "trims": (64, 0), "tail_ma": 8}}
    first = 2.65e-9
    written = {}
    for name, stop, halves, start in (("probe", decks.PROBE_STOP, [], 0.0),
                                      ("lane", first + lane.SWITCH_RUN_UI * UI, [0x1234, 0x8001], first)):
        settings = lane.run_settings(chosen, start)
        path, _ = decks.deck("short", "lane", header, netlist, 1.8, settings["code"], stop, tmp_path / name, "optran",
                             halves=halves, first=start, trims=settings["trims"], tail_ma=settings["tail_ma"],
                             switch=settings["switch"])
        written[name] = path.read_text().replace(str(tmp_path / name), "FOLDER").splitlines()
    assert len(written["probe"]) == len(written["lane"])
    grid = numpy.arange(0, decks.PROBE_STOP, 1e-12)
    registers = 0
    for probe, run in zip(written["probe"], written["lane"]):
        if probe == run:
            continue
        name = probe.split()[0]
        if name.startswith("vd") and not name.startswith("vdsk"):
            assert probe.endswith("pwl(0.0000000e+00 0.0000)")
        elif name in ("vmode", "vdsk0", "vdsk1", "vdsk2", "vdsk3", "vtre6", "vtro6"):
            registers += 1
            assert numpy.array_equal(numpy.interp(grid, *pwl_points(probe)), numpy.interp(grid, *pwl_points(run)))
        else:
            assert name in ("tran", "wrdata"), name
    assert registers == 1 + 4 + 2
