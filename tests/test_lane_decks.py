# ---------------------------------------------------------------------------
# test_lane_decks.py    blocks, paths, saves and launch timing of lane decks
# ---------------------------------------------------------------------------
import pathlib
import re
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402
import lane_decks as decks  # noqa: E402
import model_bench  # noqa: E402

UI = decks.UI
VECTOR = re.compile(r"[vi]\([\w.#]+\)")


def schematic_config(folder, extracted=None):
    """A copy of the lane configuration's cells, tx_select given an extracted netlist where named."""
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    lines = []
    for cell in config["cell"]:
        lines += ["[[cell]]", f'name = "{cell["name"]}"', f'schematic = "{cell["schematic"]}"']
        if extracted and cell["name"] == "tx_select":
            lines.append(f'extracted = "{extracted}"')
        lines.append("")
    path = folder / "lane.toml"
    path.write_text("\n".join(lines))
    return path


# ---------------------------------------------------------------------------
# Cells of a standalone run
# ---------------------------------------------------------------------------
def test_cells_take_the_extracted_netlist_where_a_cell_names_one(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "spice/a.spice").write_text("* a schematic\n")
    (tmp_path / "spice/b.spice").write_text("* b schematic\n")
    (tmp_path / "build/b_merged.spice").write_text("* b, extracted by Magic\n")
    config = tmp_path / "lane.toml"
    config.write_text('[[cell]]\nname = "a"\nschematic = "spice/a.spice"\n\n'
                      '[[cell]]\nname = "b"\nschematic = "spice/b.spice"\nextracted = "build/b_merged.spice"\n')
    assert decks.cells_text(config) == "* a schematic\n* b, extracted by Magic\n"


def test_cells_fail_on_a_missing_extraction_naming_make_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/b.spice").write_text("* b schematic\n")
    config = tmp_path / "lane.toml"
    config.write_text('[[cell]]\nname = "b"\nschematic = "spice/b.spice"\nextracted = "build/b_merged.spice"\n')
    with pytest.raises(decks.LaneError, match="build/b_merged.spice of cell b is missing: run make layout"):
        decks.cells_text(config)


def test_standalone_netlist_follows_the_configuration(tmp_path, monkeypatch):
    corners = tmp_path / "corners"
    corners.mkdir()
    (corners / "ss.spice").write_text("* ss\n.param vdd=1.71\n")
    monkeypatch.setattr(decks, "CORNERS", corners)
    monkeypatch.setattr(decks, "CONFIG", schematic_config(tmp_path, "build/nowhere/tx_select_merged.spice"))
    for name in ("HEADER", "NETLIST", "VDD", "CORNER", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    args = decks.bench_args("build/lane", ["--corner", "ss", "--out", str(tmp_path / "out")])
    with pytest.raises(decks.LaneError, match="make layout"):
        decks.corner_files(args)
    monkeypatch.setattr(decks, "CONFIG", schematic_config(tmp_path))
    header, netlist, vdd, corner = decks.corner_files(args)
    assert (header, vdd, corner) == (corners / "ss.spice", 1.71, "ss")
    assert netlist == tmp_path / "out/cells.spice"
    assert ".subckt tx_select " in netlist.read_text()


# ---------------------------------------------------------------------------
# Paths of a run from a relative output folder
# ---------------------------------------------------------------------------
def every_deck(header, netlist, vdd, folder):
    """Path of every deck that the lane and model benches write, under folder."""
    drive = {"swing": 0.4, "edge": 40e-12, "source": 50.0, "load": 50.0, "start": 100e-12}
    schedule = model_bench.sampler_schedule()
    paths = {}
    for kind in decks.ROUTES:
        tail = decks.ROUTE_MA[kind]
        paths[f"phase_{kind}"], _ = decks.deck(kind, "skew", header, netlist, vdd, 0, 12e-9, folder / f"phase_{kind}",
                                               "optran", tail_ma=tail)
        paths[f"probe_{kind}"], _ = decks.deck(kind, "lane", header, netlist, vdd, 5, decks.PROBE_STOP,
                                               folder / f"probe_{kind}", "optran", halves=[], neighbours=drive,
                                               tail_ma=tail)
        paths[f"lane_{kind}"], _ = decks.deck(kind, "lane", header, netlist, vdd, 5, 20e-9, folder / f"lane_{kind}",
                                              "ramp", halves=[0x1234, 0xBEEF], first=2.15e-9, neighbours=drive,
                                              trims=(3, 70), tail_ma=tail)
        paths[f"edges_{kind}"], _ = model_bench.edge_deck(kind, header, netlist, vdd, model_bench.EDGE_HALVES,
                                                          2.15e-9, 30e-9, folder / f"edges_{kind}", "optran", tail)
    paths["switch"], _ = decks.deck("short", "lane", header, netlist, vdd, 5, 30e-9, folder / "switch", "optran",
                                    halves=[0x1234, 0xBEEF], first=2.15e-9, trims=(3, 70), tail_ma=8,
                                    switch={"time": 20e-9, "tail_ma": 4, "code": 7, "trims": (3, 66)})
    paths["line"], _ = decks.line_deck(header, netlist, vdd, model_bench.LINE_CODES, folder / "line")
    paths["crosstalk"], _ = model_bench.crosstalk_deck(header, netlist, vdd, 20e-9, folder / "crosstalk", "op")
    paths["sampler"], _ = model_bench.sampler_deck(header, netlist, vdd, schedule, folder / "sampler", "op", 8)
    paths["select"], _ = lane.select_deck(header, netlist, vdd, folder / "select")
    paths["trial"], _ = lane.trial_deck(drive, vdd, [20e-12, 40e-12], folder / "trial")
    return paths


def test_decks_from_a_relative_folder_include_what_exists(tmp_path, monkeypatch):
    corners = tmp_path / "corners"
    corners.mkdir()
    (corners / "tt.spice").write_text("* tt\n.param vdd=1.8\n")
    monkeypatch.setattr(decks, "CORNERS", corners)
    monkeypatch.setattr(decks, "CONFIG", schematic_config(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    args = decks.bench_args("build/lane", ["--out", "runs/tt"])
    assert args.out == tmp_path / "runs/tt"
    header, netlist, vdd, _ = decks.corner_files(args)

    # ngspice runs in each deck's own folder, so every path must resolve from there
    monkeypatch.chdir("/")
    for name, path in every_deck(header, netlist, vdd, args.out / "model").items():
        text = path.read_text()
        includes = re.findall(r"(?m)^\.include (\S+)$", text)
        assert len(includes) >= 1, name
        for include in includes:
            assert (path.parent / include).is_file(), f"{name}: {include}"
        (written,) = re.findall(r"(?m)^wrdata (\S+) ", text)
        assert pathlib.Path(written).is_absolute() and pathlib.Path(written).parent == path.parent, name


# ---------------------------------------------------------------------------
# Saves
# ---------------------------------------------------------------------------
def read_vectors(text):
    """Nodes and currents that a deck's save line keeps, and those its wrdata, print and stop lines read."""
    saves = [line.split()[1:] for line in text.splitlines() if line.startswith("save ")]
    reads = [line.split(maxsplit=2)[2] if line.startswith("wrdata ") else line.split(maxsplit=1)[1]
             for line in text.splitlines() if line.startswith(("wrdata ", "print ", "stop "))]
    return saves, set(VECTOR.findall(" ".join(reads)))


def test_every_deck_saves_exactly_what_it_reads(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(decks.cells_text(schematic_config(tmp_path)))
    paths = every_deck(header, netlist, 1.8, tmp_path)
    assert len(paths) == 14
    for name, path in paths.items():
        saves, reads = read_vectors(path.read_text())
        assert len(saves) == 1, name
        assert set(saves[0]) == reads and len(saves[0]) == len(reads), name
        assert reads, name


def test_select_deck_saves_its_operating_point_prints(tmp_path):
    path, _ = lane.select_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, tmp_path)
    saves, reads = read_vectors(path.read_text())
    assert set(saves[0]) == {"v(sp)", "v(sn)", "v(fp)", "v(fn)", "i(vmsel)", "i(vmfar)"}
    assert reads == set(saves[0])


def test_saves_compare_against_a_deck_that_reads_more():
    # a deck whose print reads a node the save leaves out is caught
    saves, reads = read_vectors("save v(a)\nop\nprint v(a) v(b)\nwrdata /w/wave.txt v(a)\n")
    assert set(saves[0]) != reads
    saves, reads = read_vectors("save v(a) i(vx)\nwrdata /w/wave.txt v(a)-v(c) i(vx)\n")
    assert set(saves[0]) != reads


# ---------------------------------------------------------------------------
# Deskew line
# ---------------------------------------------------------------------------
def test_line_deck_stops_once_every_output_has_switched(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(decks.cells_text(schematic_config(tmp_path)))
    path, vectors = decks.line_deck(tmp_path / "header.spice", netlist, 1.71, [0, 31, 63], tmp_path / "line")
    (stop,) = [line for line in path.read_text().splitlines() if line.startswith("stop ")]
    conditions = re.findall(r"when v\((\w+)\) ([<>]) ([\d.]+)", stop)
    assert len(conditions) == 6 and stop.count("when") == 6
    for code in (0, 31, 63):
        assert (f"out{code}", ">", f"{0.9 * 1.71:.4f}") in conditions
        assert (f"outb{code}", "<", f"{0.1 * 1.71:.4f}") in conditions
    assert vectors == [f"v({name}{code})" for code in (0, 31, 63) for name in ("ck", "out", "outb")]


def test_line_delays_run_the_codes_in_groups(tmp_path, monkeypatch):
    groups = []

    def delays_of(header, netlist, vdd, codes, folder):
        groups.append((list(codes), folder.name))
        return {code: 1.5e-9 + code * 10e-12 for code in codes}, 20.0
    monkeypatch.setattr(decks, "group_delays", delays_of)
    delays, cpu = decks.line_delays(None, None, 1.8, model_bench.LINE_CODES, tmp_path)
    assert groups == [([0, 1, 2], "codes_0"), ([4, 8, 16], "codes_4"), ([31, 32, 63], "codes_31")]
    assert delays == {code: 1.5e-9 + code * 10e-12 for code in model_bench.LINE_CODES}
    assert cpu == 60.0


# ---------------------------------------------------------------------------
# Starts
# ---------------------------------------------------------------------------
def test_transient_lines_of_each_start():
    assert decks.transient(1e-9, "op") == ["option klu", "tran 2p 1.0000e-09 0 10p"]
    assert decks.transient(1e-9, "optran", "5p", "1p") == ["option klu", decks.OPTRAN, "tran 1p 1.0000e-09 0 5p"]
    assert decks.transient(1e-9, "ramp")[-1].endswith(" uic")
    assert decks.start_shift("ramp") == decks.RAMP_SETTLE_UI * UI
    assert decks.start_shift("optran") == 0.0


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------
def test_probe_holds_one_whole_fall_after_launch_from():
    # falls come every word clock, so one lies in [LAUNCH_FROM, LAUNCH_FROM + WORD_CLOCK) and ends inside the probe
    assert decks.PROBE_STOP - decks.LAUNCH_FROM >= decks.WORD_CLOCK + 100e-12
    time = numpy.arange(0, decks.PROBE_STOP, 1e-12)
    for fall in numpy.arange(0.0, decks.WORD_CLOCK, 250e-12):
        phase = numpy.mod(time - fall, decks.WORD_CLOCK)
        ck250 = numpy.where(phase < decks.WORD_CLOCK / 2, 0.0, 1.8)
        first = decks.launch_time(time, ck250, 1.8)
        assert decks.LAUNCH_FROM <= first < decks.LAUNCH_FROM + decks.WORD_CLOCK
        assert numpy.mod(first - fall - decks.LAUNCH_DELAY + 1e-12, decks.WORD_CLOCK) == pytest.approx(1e-12, abs=2e-12)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def small_deck(folder, body):
    lines = ["* small deck", *body]
    lines += decks.control(["v(a)"], folder, ["tran 1p 1n"])
    return decks.write_deck(lines, folder, "small.sp")


def test_run_keeps_cpu_and_memory_beside_the_log(tmp_path):
    path = small_deck(tmp_path, ["v1 in 0 pwl(0 0 100p 1)", "r1 in a 1k", "c1 a 0 100f"])
    log, cpu = decks.run(path)
    assert "small deck" in log and cpu >= 0
    usage = (tmp_path / "small.usage").read_text()
    assert re.fullmatch(r"cpu_seconds = [\d.]+\npeak_memory_mb = \d+\n", usage)
    time_axis, waves = decks.waveform(tmp_path, ["v(a)"])
    # a 100 ps ramp into a 100 ps RC has settled to 1 V by 1 ns
    assert waves["v(a)"][-1] == pytest.approx(1.0, abs=1e-3)
    assert time_axis[-1] == pytest.approx(1e-9)


def test_run_fails_on_a_missing_include(tmp_path):
    path = small_deck(tmp_path, [f".include {tmp_path / 'nowhere.spice'}", "r1 a 0 1k"])
    with pytest.raises(decks.LaneError, match="ngspice failed"):
        decks.run(path)


# ---------------------------------------------------------------------------
# Select modes
# ---------------------------------------------------------------------------
def ports(level, name):
    """Port names of a subcircuit in one of the spice files."""
    text = (ROOT / "spice" / f"{level}.spice").read_text().replace("\n+", " ")
    return re.search(rf"(?m)^\.subckt {name} (.*)$", text)[1].split()


def port_node(text, instance, level, name, port):
    line = next(line for line in text.splitlines() if line.startswith(instance + " "))
    return line.split()[1:][ports(level, name).index(port)]


def register_levels(text, node, moments):
    """Levels at moments of the PWL that drives a register node, with the buffer that reaches the node."""
    source = next(line for line in text.splitlines() if line.startswith(f"v{node} {node}_a 0 pwl("))
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", source)[1].split()]
    buffer = f"x{node} {node}_a vss_logic vss_logic vlogic vlogic {node} {decks.REGISTER}"
    assert buffer in text.splitlines()
    return [float(numpy.interp(moment, numbers[0::2], numbers[1::2])) for moment in moments]


def mode_netlist(folder):
    netlist = folder / "cells.spice"
    netlist.write_text(decks.cells_text(schematic_config(folder)))
    return folder / "header.spice", netlist


@pytest.mark.parametrize("kind, level", [("short", 0.0), ("long", 1.71)])
def test_each_routes_decks_drive_the_mode_pin_at_its_level(tmp_path, kind, level):
    header, netlist = mode_netlist(tmp_path)
    tail = decks.ROUTE_MA[kind]
    texts = [decks.deck(kind, mode, header, netlist, 1.71, 3, 10e-9, tmp_path / mode, "optran", halves=[0x1234],
                        first=2e-9, tail_ma=tail)[0].read_text() for mode in ("lane", "skew")]
    texts.append(model_bench.edge_deck(kind, header, netlist, 1.71, [0x1234], 2e-9, 10e-9, tmp_path / "edges",
                                       "optran", tail)[0].read_text())
    for text in texts:
        assert f".include {decks.STDCELLS}" in text.splitlines()
        assert register_levels(text, "mode", [0.0, 9e-9]) == [level, level]
        assert port_node(text, "xtxw", "tx_wire", "tx_wire", "mode") == "mode"
        if "xtxf " in text:
            assert port_node(text, "xtxf", "tx_fwdclk", "tx_fwdclk", "mode") == "mode"
    assert "xtxf " in texts[0] and "xtxf " in texts[1]


def test_long_route_block_decks_run_at_8_ma(tmp_path):
    header, netlist = mode_netlist(tmp_path)
    crosstalk = model_bench.crosstalk_deck(header, netlist, 1.8, 20e-9, tmp_path / "crosstalk", "op")[0].read_text()
    assert register_levels(crosstalk, "mode", [0.0, 19e-9]) == [1.8, 1.8]
    assert port_node(crosstalk, "xtxw", "tx_wire", "tx_wire", "mode") == "mode"
    for tail, level in ((None, 1.8), (8, 1.8), (4, 0.0)):
        select = lane.select_deck(header, netlist, 1.8, tmp_path / f"select_{tail}", tail)[0].read_text()
        assert register_levels(select, "mode", [0.0, 3e-9]) == [level, level]
        assert port_node(select, "xsel", "tx_select", "tx_select", "mode") == "mode"
        assert "vlogic vlogic 0 1.8" in select.splitlines()


def test_decks_without_a_mode_or_with_an_unknown_one_fail(tmp_path):
    header, netlist = mode_netlist(tmp_path)
    with pytest.raises(decks.LaneError, match="no select mode"):
        decks.deck("short", "lane", header, netlist, 1.8, 3, 10e-9, tmp_path / "lane", "optran", halves=[1], first=2e-9)
    with pytest.raises(decks.LaneError, match="no select mode"):
        decks.deck("long", "skew", header, netlist, 1.8, 0, 10e-9, tmp_path / "skew", "optran")
    with pytest.raises(decks.LaneError, match="no 6 mA mode"):
        decks.deck("long", "skew", header, netlist, 1.8, 0, 10e-9, tmp_path / "skew", "optran", tail_ma=6)
    with pytest.raises(model_bench.ModelBenchError, match="no select mode"):
        model_bench.edge_deck("short", header, netlist, 1.8, [1], 2e-9, 10e-9, tmp_path / "edges", "optran")
    with pytest.raises(model_bench.ModelBenchError, match="no select mode"):
        model_bench.sampler_deck(header, netlist, 1.8, model_bench.sampler_schedule(), tmp_path / "sampler", "op")
    with pytest.raises(decks.LaneError, match="no 0 mA mode"):
        lane.select_deck(header, netlist, 1.8, tmp_path / "select", 0)
    switch = {"time": 5e-9, "tail_ma": 2, "code": 3, "trims": (0, 0)}
    with pytest.raises(decks.LaneError, match="no 2 mA mode"):
        decks.deck("short", "lane", header, netlist, 1.8, 3, 10e-9, tmp_path / "lane", "optran", halves=[1],
                   first=2e-9, tail_ma=8, switch=switch)


@pytest.mark.parametrize("tail, current", [(8, "4m"), (4, "2m")])
def test_sampler_deck_draws_half_the_tail_from_each_pad(tmp_path, tail, current):
    path, _ = model_bench.sampler_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
                                       model_bench.sampler_schedule(), tmp_path, "op", tail)
    lines = path.read_text().splitlines()
    assert f"ipadp padp 0 {current}" in lines and f"ipadn padn 0 {current}" in lines


def test_register_lines_hold_and_move_at_their_times():
    lines = decks.register_lines("mode", [(0.0, 1), (20e-9, 0), (30e-9, 0), (40e-9, 1)], 1.8)
    assert lines[1] == f"xmode mode_a vss_logic vss_logic vlogic vlogic mode {decks.REGISTER}"
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", lines[0])[1].split()]
    times, volts = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
    assert numpy.all(numpy.diff(times) > 0)
    moments = [0.0, 20e-9, 20e-9 + decks.HALF_EDGE, 35e-9, 40e-9, 40e-9 + decks.HALF_EDGE, 50e-9]
    assert [float(numpy.interp(moment, times, volts)) for moment in moments] == [1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8]


@pytest.mark.parametrize("schedule", [[], [(1e-9, 1)], [(0.0, 2)], [(0.0, 1), (5e-9, 0), (4e-9, 1)]])
def test_register_lines_refuse_a_garbled_schedule(schedule):
    with pytest.raises(decks.LaneError):
        decks.register_lines("mode", schedule, 1.8)


def test_switch_moves_the_mode_and_only_the_bits_that_change(tmp_path):
    header, netlist = mode_netlist(tmp_path)
    moment = 22e-9
    switch = {"time": moment, "tail_ma": 4, "code": 25, "trims": (0x41, 0x02)}
    path, vectors = decks.deck("short", "lane", header, netlist, 1.8, 20, 40e-9, tmp_path, "optran", halves=[1, 2],
                               first=2e-9, trims=(0x03, 0x42), tail_ma=8, switch=switch)
    text = path.read_text()
    assert vectors[-1] == decks.COMMON_MODE
    before, after = moment - 1e-12, moment + decks.HALF_EDGE
    assert register_levels(text, "mode", [before, after]) == [1.8, 0.0]
    nodes = next(line for line in text.splitlines() if line.startswith("xrxw ")).split()[5:25]
    expected = [(20, 25, 6, "dsk"), (0x03, 0x41, 7, "tre"), (0x42, 0x02, 7, "tro")]
    index = 0
    for old, new, width, name in expected:
        for bit in range(width):
            node = nodes[index]
            index += 1
            if (old >> bit & 1) == (new >> bit & 1):
                assert node == ("vrxd" if old >> bit & 1 else "0"), (name, bit)
            else:
                assert node == f"{name}{bit}"
                assert register_levels(text, node, [before, after]) == [1.8 * (old >> bit & 1), 1.8 * (new >> bit & 1)]
    assert sum(line.startswith(("vdsk", "vtre", "vtro")) for line in text.splitlines()) == 6


def test_only_a_lane_deck_switches(tmp_path):
    header, netlist = mode_netlist(tmp_path)
    with pytest.raises(decks.LaneError, match="only a lane deck"):
        decks.deck("short", "skew", header, netlist, 1.8, 0, 10e-9, tmp_path, "optran", tail_ma=8,
                   switch={"time": 5e-9, "tail_ma": 4, "code": 0, "trims": (0, 0)})


def test_ramp_start_moves_the_switch_with_the_halves(tmp_path, monkeypatch):
    calls = []

    def deck(kind, mode, header, netlist, vdd, code, stop, folder, start, **extra):
        calls.append((start, stop, extra))
        return tmp_path / f"{start}.sp", []

    def run(path):
        if path.name == "optran.sp":
            raise decks.LaneError("transient op failed")
        return "", 1.0
    monkeypatch.setattr(decks, "deck", deck)
    monkeypatch.setattr(decks, "run", run)
    switch = {"time": 22e-9, "tail_ma": 4, "code": 25, "trims": (0, 0)}
    decks.run_started("short", "lane", None, None, 1.8, 20, 150e-9, tmp_path, first=2e-9, tail_ma=8, switch=switch)
    shift = decks.RAMP_SETTLE_UI * UI
    (_, _, first), (_, stop, second) = calls
    assert first["switch"]["time"] == 22e-9 and switch["time"] == 22e-9
    assert second["switch"]["time"] == pytest.approx(22e-9 + shift)
    assert second["first"] == pytest.approx(2e-9 + shift)
    assert stop == pytest.approx(150e-9 + shift)


# ---------------------------------------------------------------------------
# Schematic runs and process count
# ---------------------------------------------------------------------------
def test_schematic_flag_leaves_every_extraction_out(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/b.spice").write_text("* b schematic\n")
    config = tmp_path / "lane.toml"
    config.write_text('[[cell]]\nname = "b"\nschematic = "spice/b.spice"\nextracted = "build/b_merged.spice"\n')
    assert decks.cells_text(config, schematic=True) == "* b schematic\n"

    corners = tmp_path / "corners"
    corners.mkdir()
    (corners / "tt.spice").write_text("* tt\n.param vdd=1.8\n")
    monkeypatch.setattr(decks, "CORNERS", corners)
    monkeypatch.setattr(decks, "CONFIG", config)
    for name in ("HEADER", "NETLIST", "VDD", "CORNER", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    args = decks.bench_args("build/lane", ["--schematic", "--out", str(tmp_path / "out")])
    _, netlist, _, _ = decks.corner_files(args)
    assert netlist.read_text() == "* b schematic\n"
    with pytest.raises(decks.LaneError, match="make layout"):
        decks.corner_files(decks.bench_args("build/lane", ["--out", str(tmp_path / "out")]))


def test_schematic_flag_under_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(decks.LaneError, match="--schematic"):
        decks.corner_files(decks.bench_args("build/lane", ["--schematic"]))


def test_jobs_default_to_three_and_refuse_none(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decks.bench_args("build/lane", []).jobs == 3
    assert decks.bench_args("build/lane", ["--jobs", "2"]).jobs == 2
    with pytest.raises(SystemExit):
        decks.bench_args("build/lane", ["--jobs", "0"])
