# ---------------------------------------------------------------------------
# test_logic.py    logic, training and reset benches, run-centre rule, synthesis
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import prbs  # noqa: E402
import reset  # noqa: E402
import training  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import plot_training  # noqa: E402

# Training length from the sequencer's parameters: settle 10, 16 words per
# offset step and 32 per deskew code, three clocks to judge and decide an
# offset step and five a deskew code. Each phase waits for the far report,
# 2 word clocks for the first and 12 for a far side that follows after three.
# Alignment ends 11 word clocks after the search, which takes 3 word clocks
# on unrotated wires, or 401 when its limit of 400 fires a clock after it
# is reached.
OFFSET_PASS = 7 * (10 + 16 + 3)
DESKEW      = 64 * (10 + 32 + 5) + 1
FIRST_WAIT  = 2
WAIT        = 12
CHOOSE      = 11
ALIGN       = 3 + CHOOSE
ALIGN_LATE  = 401 + CHOOSE
TRAINING    = FIRST_WAIT + 2 * OFFSET_PASS + DESKEW + 4 * WAIT + ALIGN
CASES       = 22


def run_script(script, folder, env=None):
    return subprocess.run([sys.executable, script], cwd=ROOT, capture_output=True, text=True,
                          env=env or {**os.environ, "SIGNOFF_DIR": str(folder)})


# ---------------------------------------------------------------------------
# Benches as sign-off runs them
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def logic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return run_script("bench/logic.py", folder), folder


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    return run_script("bench/reset.py", folder), folder


def test_logic_bench_figures(logic_run):
    done, folder = logic_run
    assert done.returncode == 0, done.stderr
    assert done.stderr == "", done.stderr
    found = prbs.figures(done.stdout, logic.FIGURES)
    single = logic.totals((folder / "logic_bench.log").read_text())
    pair = logic.totals((folder / "pair_bench.log").read_text())
    assert single["cases"] == CASES and single["failures"] == 0 and pair["failures"] == 0
    assert found == {"training_word_clocks": TRAINING, "wires_trained": 8, "failures": 0,
                     "cases": CASES + pair["cases"]}
    assert TRAINING == 3479
    assert "miss:" not in done.stdout


def test_logic_bench_states_the_model(logic_run):
    done, _ = logic_run
    lines = done.stdout.splitlines()
    normal = lines.index(next(line for line in lines if line.startswith("case normal:")))
    assert "step 8.0 ps, trim full scale 104.0 mV (LSB 1.651 mV)" in lines[normal]
    assert "clock crosstalk 8.0 mV peak" in lines[normal + 1]
    assert lines[normal + 2].startswith("  wire 0: skew -212.0 ps")
    assert any(line.startswith("case slow_half_ui:") and "step 16.0 ps, trim full scale 90.5 mV" in line
               for line in lines)


def test_logic_bench_second_pass_moves_trims(logic_run):
    done, _ = logic_run
    line = next(line for line in done.stdout.splitlines() if line.startswith("result second_pass:") and "changed" in line)
    changed = int(line.split(":")[1].split()[0])
    assert changed > 0


def test_reset_bench_figures(reset_run):
    done, folder = reset_run
    assert done.returncode == 0, done.stderr
    assert done.stderr == "", done.stderr
    found = prbs.figures(done.stdout, reset.FIGURES)
    assert found["unknown_outputs"] == 0
    assert (folder / "reset_bench.log").exists()


def test_reset_bench_checks_every_output(reset_run, tmp_path):
    done, _ = reset_run
    checked = prbs.figures(done.stdout, reset.FIGURES)["outputs_checked"]
    design = tmp_path / "ports.json"
    sources = " ".join(logic.LOGIC)
    built = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources}; hierarchy -top foyer_logic; write_json {design}"],
                           cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ports = json.loads(design.read_text())["modules"]["foyer_logic"]["ports"]
    outputs = sum(len(port["bits"]) for port in ports.values() if port["direction"] == "output")
    assert outputs == 471
    assert checked == outputs


@pytest.mark.parametrize("script", ["bench/logic.py", "bench/reset.py"])
def test_bench_fails_without_simulator(tmp_path, script):
    done = run_script(script, tmp_path, env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert " = " not in done.stdout


# ---------------------------------------------------------------------------
# Run-centre rule on handmade error maps
# ---------------------------------------------------------------------------
def bad_except(*runs):
    """Map with errors at every code outside the runs (first, last)."""
    value = (1 << 64) - 1
    for first, last in runs:
        for code in range(first, last + 1):
            value &= ~(1 << code)
    return value


def mirror(value):
    """The same map with code c moved to 63 - c."""
    return int(f"{value:064b}"[::-1], 2)


CLEAN = 0
ERRORS = (1 << 64) - 1


@pytest.fixture(scope="module")
def map_bench(tmp_path_factory):
    image, warnings = prbs.build(tmp_path_factory.mktemp("maps"), logic.TOP, logic.LOGIC + logic.BENCH)
    assert warnings == "", warnings

    def run(even, odd=None):
        return logic.read_maps(prbs.simulate(image, logic.map_plusargs(even, odd or even)))

    return run


def test_run_centre_order_and_edges(map_bench):
    equal   = bad_except((10, 19), (40, 49))
    unequal = bad_except((10, 15), (40, 49))
    even = [equal, mirror(equal), unequal, mirror(unequal),
            bad_except((0, 20), (30, 37)), bad_except((20, 24), (50, 63)),
            bad_except((5, 30)), CLEAN]
    odd = list(even)
    odd[6] = bad_except((20, 50))
    odd[7] = bad_except((12, 17))
    assert map_bench(even, odd) == [
        (14, False),   # equal runs at 10 and 40, the lower one
        (18, False),   # mirrored, equal runs at 14 and 44, still the lower one
        (44, False),   # the longer run second
        (18, False),   # the longer run first
        (33, False),   # a longer run from code 0 has no left edge
        (22, False),   # a longer run to code 63 has no right edge
        (25, False),   # both samplers' errors bound the run
        (14, False),   # odd errors alone bound it
    ]


def test_run_centre_lengths_and_minimum(map_bench):
    even = [bad_except((20, 23)), bad_except((20, 22)), bad_except((40, 44)), CLEAN,
            ERRORS, ERRORS & ~(((1 << 30) - 1) | (((1 << 33) - 1) << 31)),
            bad_except((1, 10), (50, 62)), bad_except((5, 9), (40, 63))]
    assert map_bench(even) == [
        (21, False),   # four codes, the lower middle
        (32, True),    # three codes, under the minimum of four
        (42, False),   # five codes, the middle
        (32, True),    # no error anywhere, so no edge
        (32, True),    # no eye
        (32, True),    # one bad code, neither run bounded on both sides
        (56, False),   # thirteen codes beat ten
        (7, False),    # the only bounded run
    ]


def test_map_bench_fails_without_maps(tmp_path):
    image, _ = prbs.build(tmp_path, logic.TOP, logic.LOGIC + logic.BENCH)
    with pytest.raises(prbs.BenchError, match="failed"):
        prbs.simulate(image, ["+maps", "+map_even0=0"])


def test_logic_bench_write_phase(logic_run):
    done, _ = logic_run
    line = next(line for line in done.stdout.splitlines() if line.startswith("result write_phase:"))
    assert line == ("result write_phase: 288 words, 0 lost, 9344 bits checked, 0 errors, "
                    "overflow 0 underflow 0")


def test_logic_bench_late_lock(logic_run):
    done, _ = logic_run
    text = done.stdout[done.stdout.index("case late_lock:"):]
    assert logic.read_maps(text) == [(23, False), (23, False), (32, True), (25, False), (20, False),
                                     (33, False), (8, False), (32, True)]
    assert "result late_lock: 0, 512 and 832 bits checked at a late code of wires 0, 3 and 5" in text


# ---------------------------------------------------------------------------
# Training closed around the error maps
# ---------------------------------------------------------------------------
# Runs per wire on both samplers and the deskew code each must give
RUNS  = [(20, 29), (40, 44), None, (10, 13), (5, 9), (30, 50), (1, 62), (33, 33)]
CODES = [24, 42, 32, 11, 7, 40, 31, 32]

# Raw offsets with a 1 mV LSB; 80 and -70 mV lie beyond the 63 mV range
OFFSETS = [10.0, -20.0, 80.0, -5.3, 0.4, 30.0, -31.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -70.0]


def known_phy():
    maps = []
    for run in RUNS:
        value = bad_except(run) if run else ERRORS
        maps += [value, value]
    return {"error_maps": maps, "offset_mv": list(OFFSETS), "full_scale_mv": 63.0,
            "sensitivity_mv": 2.0, "noise_mv": 0.5, "seed": 7}


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    folder = tmp_path_factory.mktemp("training")
    return training.train(known_phy(), folder), folder


def test_training_known_answer(trained):
    result, folder = trained
    assert result["word_clocks"] == TRAINING - ALIGN + ALIGN_LATE
    assert result["codes"] == CODES
    assert result["wires_trained"] == 5
    assert result["flags"] == ["alignment time-out", "wire 1 even offset", "wire 2 deskew", "wire 2 alignment",
                               "wire 7 odd offset", "wire 7 deskew"]
    assert (folder / "training.log").exists()


def test_training_trims_within_one_lsb(trained):
    result, _ = trained
    trims = [code for pair in zip(result["trims_even"], result["trims_odd"]) for code in pair]
    for sampler, (code, offset) in enumerate(zip(trims, OFFSETS)):
        if abs(offset) > 63:
            assert code == (0x7F if offset > 0 else 0x3F), sampler
            continue
        residual = offset - (1 if code & 0x40 else -1) * (code & 0x3F)
        assert abs(residual) <= 1.5, (sampler, code, offset)
        if abs(offset) >= 2:
            assert bool(code & 0x40) == (offset > 0), (sampler, code, offset)


def test_training_limit_raises(tmp_path):
    with pytest.raises(prbs.BenchError, match="failed"):
        training.train(known_phy(), tmp_path, limit=1000)


def test_training_needs_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(prbs.BenchError, match="not installed"):
        training.train(known_phy(), tmp_path)


def changed(**figures):
    phy = known_phy()
    for key, value in figures.items():
        if value is KeyError:
            del phy[key]
        else:
            phy[key] = value
    return phy


@pytest.mark.parametrize("phy, message", [
    (changed(seed=KeyError), "missing"),
    (changed(extra=1), "unknown"),
    (changed(error_maps=[0] * 15), "16 maps"),
    (changed(error_maps=[1 << 64] + [0] * 15), "64-bit"),
    (changed(error_maps=[-1] + [0] * 15), "64-bit"),
    (changed(error_maps=[1.0] + [0] * 15), "64-bit"),
    (changed(offset_mv=[0.0] * 17), "16 values"),
    (changed(offset_mv=[float("nan")] + [0.0] * 15), "finite"),
    (changed(offset_mv=["1"] + [0.0] * 15), "finite"),
    (changed(full_scale_mv=0.0), "positive"),
    (changed(noise_mv=-1.0), "below"),
    (changed(sensitivity_mv=None), "finite"),
    (changed(seed=-1), "seed"),
    (changed(seed=True), "seed"),
    (changed(mode=2), "mode"),
    (changed(idle_mv=[0.0] * 7), "8 values"),
    ([], "not a dict"),
])
def test_training_rejects_bad_phy(tmp_path, phy, message):
    with pytest.raises(prbs.BenchError, match=message):
        training.train(phy, tmp_path)


TRAIN_TEXT = ("train clocks 3478\ntrain timeouts 0010\n"
              + "".join(f"train wire {wire} code {wire + 20} even {64 + wire} odd {wire} "
                        f"trained {int(wire not in (3, 6))} deskew_flag {int(wire == 3)} even_flag 0 odd_flag 0 "
                        f"align_flag {int(wire == 6)}\n" for wire in range(8))
              + "train end\n")


def test_training_read_known_answer():
    result = training.read(TRAIN_TEXT)
    assert result == {"word_clocks": 3478, "wires_trained": 6, "codes": list(range(20, 28)),
                      "trims_even": list(range(64, 72)), "trims_odd": list(range(8)),
                      "flags": ["deskew time-out", "wire 3 deskew", "wire 6 alignment"]}


def test_training_read_alignment_time_out():
    result = training.read(TRAIN_TEXT.replace("timeouts 0010", "timeouts 1000"))
    assert result["flags"] == ["alignment time-out", "wire 3 deskew", "wire 6 alignment"]


@pytest.mark.parametrize("text, message", [
    (TRAIN_TEXT.replace("train end\n", ""), "no end line"),
    (TRAIN_TEXT.replace("train clocks 3478\n", ""), "0 train clocks"),
    (TRAIN_TEXT.replace("train timeouts 0010", "train timeouts 0x0"), "0 train timeouts"),
    (TRAIN_TEXT.replace("train timeouts 0010", "train timeouts 010"), "0 train timeouts"),
    (TRAIN_TEXT.replace(" align_flag 1", ""), "wires"),
    (TRAIN_TEXT.replace("trained 0 deskew_flag 0 even_flag 0 odd_flag 0 align_flag 1",
                        "trained 1 deskew_flag 0 even_flag 0 odd_flag 0 align_flag 1"), "disagrees"),
    (TRAIN_TEXT.replace("train wire 5 ", "train wire 4 "), "twice"),
    (TRAIN_TEXT.replace("train wire 6 code", "train wire 6 kode"), "wires"),
    (TRAIN_TEXT.replace("code 21 ", "code 64 "), "out of range"),
    (TRAIN_TEXT.replace("trained 0", "trained 1"), "disagrees"),
    ("", "no end line"),
])
def test_training_read_rejects_bad_output(text, message):
    with pytest.raises(prbs.BenchError, match=message):
        training.read(text)


# ---------------------------------------------------------------------------
# Training trace
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def traced(tmp_path_factory):
    return training.train(known_phy(), tmp_path_factory.mktemp("trace"), trace=True)


def test_trace_leaves_the_result_alone(trained, traced):
    result, folder = trained
    assert {key: value for key, value in traced.items() if key != "trace"} == result
    assert "trace" not in result
    assert not any(line.startswith("trace") for line in (folder / "training.log").read_text().splitlines())


# Phase starts of the map training, whose alignment times out on wire 2
FIRST_END  = FIRST_WAIT + OFFSET_PASS
DESKEW_END = FIRST_END + WAIT + DESKEW
SECOND_END = DESKEW_END + WAIT + OFFSET_PASS
ALIGN_END  = SECOND_END + WAIT + ALIGN_LATE


def test_trace_phases_known_answer(traced):
    phases = [(event["clock"], event["phase"]) for event in traced["trace"]["phases"]]
    assert phases == [(0, 0), (0, 1), (FIRST_END, 2), (DESKEW_END, 3), (SECOND_END, 4), (ALIGN_END, 5),
                      (ALIGN_END + WAIT, 6)]


def test_trace_offset_search_known_answer(traced):
    # Wire 0 has +10 mV on even and -20 mV on odd with a 1 mV LSB: sign from
    # the zero code, then one magnitude bit a step from 32 down
    codes = traced["trace"]["codes"][0]
    first = [(code["even"], code["odd"]) for code in codes if code["clock"] < FIRST_END]
    # Both offsets sit on a code's threshold, so the noise decides the last
    # bits: the even trial of bit 0 is 9 or 11, and each result is within one
    # code of the offset
    assert first[:6] == [(0, 0), (64 + 32, 32), (64 + 16, 16), (64 + 8, 24), (64 + 12, 20), (64 + 10, 22)]
    assert first[6] in [(64 + 9, 21), (64 + 11, 21)] and len(first) == 7
    sweep = [code for code in codes if FIRST_END + WAIT <= code["clock"] < DESKEW_END]
    assert abs(sweep[0]["even"] - (64 + 10)) <= 1 and abs(sweep[0]["odd"] - 20) <= 1 and sweep[0]["deskew"] == 0
    assert [code["deskew"] for code in sweep] == list(range(64))
    assert abs(codes[-1]["even"] - (64 + 10)) <= 1 and abs(codes[-1]["odd"] - 20) <= 1
    assert codes[-1]["deskew"] == CODES[0]


# A clean code loads one word, locks on the next and checks the other 30
CLEAN_BITS = 30 * 32


def test_trace_sweep_known_answer(traced):
    for wire, (run, code) in enumerate(zip(RUNS, CODES)):
        sweep = traced["trace"]["sweep"][wire]
        assert [entry["code"] for entry in sweep] == list(range(64))
        assert training.error_free_run(sweep) == run, wire
        if run:
            assert all(sweep[clean]["bits"] == CLEAN_BITS for clean in range(run[0], run[1] + 1)), wire
        if run and run[1] - run[0] >= 3:
            assert run[0] + (run[1] - run[0]) // 2 == code, wire
            for edge in (sweep[run[0] - 1], sweep[run[1] + 1]):
                assert not edge["locked"] or edge["errors_even"] > 0 or edge["errors_odd"] > 0, wire
    for sampler in ("errors_even", "errors_odd"):
        assert sum(entry[sampler] for wire in traced["trace"]["sweep"] for entry in wire) > 0


def entry(code, locked=True, errors=0, bits=CLEAN_BITS):
    return {"clock": 0, "code": code, "locked": locked, "bits": bits, "errors_even": errors, "errors_odd": 0}


def sweep_of(*clean):
    """Sweep of 64 codes, clean on the runs (first, last) and erring elsewhere."""
    good = {code for first, last in clean for code in range(first, last + 1)}
    return [entry(code, errors=0 if code in good else 3) for code in range(64)]


@pytest.mark.parametrize("sweep, run", [
    (sweep_of((10, 14), (30, 39)), (30, 39)),
    (sweep_of((10, 19), (30, 34)), (10, 19)),
    (sweep_of((10, 14), (30, 34)), (10, 14)),
    (sweep_of((0, 20), (30, 33)), (30, 33)),
    (sweep_of((5, 8), (40, 63)), (5, 8)),
    (sweep_of((0, 63)), None),
    (sweep_of(), None),
    ([entry(code, locked=code != 12, errors=0 if 5 <= code <= 20 else 1) for code in range(64)], (13, 20)),
    ([entry(code, bits=0 if code == 21 else CLEAN_BITS, errors=0 if 10 <= code <= 21 else 1)
      for code in range(64)], (10, 20)),
    ([entry(code, bits={9: 511, 20: 512}.get(code, CLEAN_BITS), errors=0 if 9 <= code <= 20 else 1)
      for code in range(64)], (10, 20)),
])
def test_error_free_run_known_answer(sweep, run):
    assert training.error_free_run(sweep) == run


def test_error_free_run_minimum_bits():
    sweep = [entry(code, bits=100 if code == 30 else CLEAN_BITS, errors=0 if 10 <= code <= 30 else 1)
             for code in range(64)]
    assert training.error_free_run(sweep) == (10, 29)
    assert training.error_free_run(sweep, min_bits=100) == (10, 30)
    assert training.error_free_run(sweep, min_bits=0) == (10, 30)


TRACE_TEXT = ("trace clock 0 phase 0\ntrace clock 0 phase 1\n"
              + "".join(f"trace clock 0 wire {wire} even 0 odd 0 deskew 32\n" for wire in range(8))
              + "trace clock 28 wire 3 even 96 odd 32 deskew 32\ntrace clock 182 phase 2\n"
              + "".join(f"trace clock {222 + 41 * code} wire {wire} sweep {code} locked {int(code != 1)} "
                        f"bits {960 - 32 * code} errors_even {wire if code == 2 else 0} errors_odd {code}\n"
                        for code in range(3) for wire in range(8))
              + "trace clock 320 wire 3 even 70 odd 5 deskew 1\ntrace clock 320 phase 3\ntrace clock 325 phase 4\n"
              + "trace clock 328 phase 5\ntrace clock 330 phase 6\n"
              + "train end\n")


def test_read_trace_known_answer():
    events = training.read_trace(TRACE_TEXT)
    assert events["phases"] == [{"clock": clock, "phase": phase}
                                for clock, phase in ((0, 0), (0, 1), (182, 2), (320, 3), (325, 4), (328, 5),
                                                     (330, 6))]
    assert events["codes"][3] == [{"clock": 0, "even": 0, "odd": 0, "deskew": 32},
                                  {"clock": 28, "even": 96, "odd": 32, "deskew": 32},
                                  {"clock": 320, "even": 70, "odd": 5, "deskew": 1}]
    assert events["codes"][5] == [{"clock": 0, "even": 0, "odd": 0, "deskew": 32}]
    assert events["sweep"][6] == [
        {"clock": 222, "code": 0, "locked": True, "bits": 960, "errors_even": 0, "errors_odd": 0},
        {"clock": 263, "code": 1, "locked": False, "bits": 928, "errors_even": 0, "errors_odd": 1},
        {"clock": 304, "code": 2, "locked": True, "bits": 896, "errors_even": 6, "errors_odd": 2}]


@pytest.mark.parametrize("old, new, message", [
    ("wire 3 even 96", "wire 3 evn 96", "unreadable"),
    ("phase 6", "phase 7", "unreadable"),
    ("trace clock 28 ", "trace clock -28 ", "unreadable"),
    ("trace clock 320 phase 3", "trace clock 30 phase 3", "goes back"),
    ("wire 3 even 96", "wire 8 even 96", "wire 8"),
    ("even 70 odd 5 deskew 1", "even 70 odd 5 deskew 64", "out of range"),
    ("even 96 odd 32", "even 96 odd 128", "out of range"),
    ("wire 4 sweep 1", "wire 4 sweep 2", "out of order"),
    ("locked 1 bits 896 errors_even 7", "locked 1 errors_even 7", "unreadable"),
    ("locked 1 bits 896 errors_even 7", "locked 1 bits -896 errors_even 7", "unreadable"),
    ("trace clock 330 phase 6\n", "", "in order to the end"),
    ("trace clock 0 wire 7 even 0 odd 0 deskew 32\n", "", "no codes"),
    ("trace clock 304 wire 7 sweep 2 locked 1 bits 896 errors_even 7 errors_odd 2\n", "", "unequal"),
    (TRACE_TEXT, "train end\n", "in order to the end"),
])
def test_read_trace_rejects_bad_output(old, new, message):
    assert old in TRACE_TEXT
    with pytest.raises(prbs.BenchError, match=message):
        training.read_trace(TRACE_TEXT.replace(old, new))


def test_normal_phy_maps_follow_the_eye():
    # Wire 0 samples 212 ps early at code 0 with 8 ps steps and a 162.5 ps eye
    phy = plot_training.normal_phy()
    erring = [code for code in range(64) if phy["error_maps"][0] >> code & 1]
    assert erring == list(range(6, 17)) + list(range(37, 48))
    assert phy["error_maps"][0] == phy["error_maps"][1]
    assert training.plusargs(phy)[:3] == ["+train", "+seed=101", "+mode=1"]


def test_plot_writes_a_png(tmp_path):
    result = training.read(TRAIN_TEXT)
    result["trace"] = training.read_trace(TRACE_TEXT)
    path = tmp_path / "trace.png"
    plot_training.plot(result, 3, path, "caption")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------
# Reading the benches
# ---------------------------------------------------------------------------
GOOD = ("case normal: 8 mA, step 8.0 ps\n  wire 0: skew -212.0 ps\ncase closed_eye: 8 mA\n"
        "training_word_clocks = 2989\nwires_trained = 7\nchecks = 40\nfailures = 3\ncases = 2\n")


def test_read_known_answer():
    assert logic.read(GOOD) == {"training_word_clocks": 2989, "wires_trained": 7, "failures": 3, "cases": 2}


PAIR_TEXT = "case together: A and B\ncase apart: 1000 word clocks\nchecks = 90\nfailures = 1\ncases = 2\n"


def test_combine_sums_both_benches():
    assert logic.combine(GOOD, PAIR_TEXT) == {"training_word_clocks": 2989, "wires_trained": 7, "failures": 4,
                                              "cases": 4}
    assert logic.combine(GOOD, PAIR_TEXT.replace("failures = 1", "failures = 0"))["failures"] == 3


@pytest.mark.parametrize("text, message", [
    (PAIR_TEXT.replace("cases = 2", "cases = 3"), "3 cases counted but 2 described"),
    (PAIR_TEXT.replace("failures = 1\n", ""), "missing"),
    (PAIR_TEXT.replace("checks = 90", "checks = 0"), "no case"),
    (PAIR_TEXT.replace("failures = 1", "failures = one"), "not an integer"),
    ("", "missing"),
])
def test_combine_rejects_a_bad_pair_run(text, message):
    with pytest.raises(prbs.BenchError, match=message):
        logic.combine(GOOD, text)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("cases = 2", "cases = 3"), "3 cases counted but 2 described"),
    (GOOD.replace("case closed_eye: 8 mA\n", ""), "2 cases counted but 1 described"),
    (GOOD.replace("wires_trained = 7\n", ""), "missing"),
    (GOOD.replace("failures = 3", "failures = x"), "not an integer"),
    (GOOD.replace("training_word_clocks = 2989", "training_word_clocks = -1"), "no training time"),
    (GOOD.replace("checks = 40", "checks = 0"), "no case"),
    ("", "missing"),
])
def test_read_rejects_bad_output(text, message):
    with pytest.raises(prbs.BenchError, match=message):
        logic.read(text)


def test_read_maps_known_answer():
    text = "".join(f"map wire {wire} code {wire + 3} flagged {wire % 2}\n" for wire in (3, 0, 1, 2, 7, 4, 5, 6))
    assert logic.read_maps(text) == [(wire + 3, bool(wire % 2)) for wire in range(8)]


@pytest.mark.parametrize("text, message", [
    ("".join(f"map wire {wire} code 5 flagged 0\n" for wire in range(7)), "wires"),
    ("".join(f"map wire {wire} code 5 flagged 0\n" for wire in [0, 1, 2, 3, 4, 5, 6, 7, 3]), "twice"),
    ("map wire 0 code 5 flagged x\n", "wires"),
    ("", "wires"),
])
def test_read_maps_rejects_bad_output(text, message):
    with pytest.raises(prbs.BenchError, match=message):
        logic.read_maps(text)


@pytest.mark.parametrize("even, odd, message", [
    ([0] * 7, [0] * 8, "maps for 7 and 8 wires"),
    ([0] * 8, [0] * 9, "maps for 8 and 9 wires"),
    ([1 << 64] + [0] * 7, [0] * 8, "not 64 bits"),
    ([0] * 8, [-1] + [0] * 7, "not 64 bits"),
])
def test_map_plusargs_rejects_bad_maps(even, odd, message):
    with pytest.raises(prbs.BenchError, match=message):
        logic.map_plusargs(even, odd)


def test_map_plusargs_known_answer():
    arguments = logic.map_plusargs([0x1, 0, 0, 0, 0, 0, 0, 1 << 63], [ERRORS] + [0] * 7)
    assert arguments[0] == "+maps"
    assert "+map_even0=0000000000000001" in arguments and "+map_odd0=ffffffffffffffff" in arguments
    assert "+map_even7=8000000000000000" in arguments and len(arguments) == 17


def test_reset_read_needs_the_training():
    text = "samples = 3327\ntraining_ended = 0\noutputs_checked = 458\nunknown_outputs = 0\n"
    with pytest.raises(prbs.BenchError, match="did not end"):
        reset.read(text)
    assert reset.read(text.replace("ended = 0", "ended = 1")) == {"unknown_outputs": 0, "outputs_checked": 458}


# ---------------------------------------------------------------------------
# Lint and synthesis
# ---------------------------------------------------------------------------
def test_logic_lint():
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "/dev/null", "-s", "foyer_logic", *logic.LOGIC],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stderr


@pytest.mark.parametrize("top, sources", [
    ("regs", ["rtl/regs.sv"]),
    ("train", ["rtl/train.sv"]),
    ("align_wire", ["rtl/marker_word.sv", "rtl/align_wire.sv"]),
    ("foyer_logic", logic.LOGIC),
])
def test_logic_synthesises(tmp_path, top, sources):
    log = tmp_path / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                           f"read_slang {' '.join(sources)}; synth -top {top}; check -assert; stat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = log.read_text()
    assert "_DLATCH_" not in text and "$dlatch" not in text
    assert "0 errors, 0 warnings" in text


def test_reset_releases_stay_apart(tmp_path):
    """The registers, the sequencer and every wire keep a release flop of their own after synthesis."""
    listing = tmp_path / "releases.txt"
    script = (f"read_slang {' '.join(logic.LOGIC)}; synth -flatten -top foyer_logic; "
              f"tee -o {listing} select -list w:*release.reset_out %ci1:+$_DFF_PP1_[Q] w:*release.reset_out %d")
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    drivers = [line for line in listing.read_text().splitlines() if line.strip()]
    assert len(drivers) == 2 + logic.WIRES
