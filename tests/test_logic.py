# ---------------------------------------------------------------------------
# test_logic.py    logic and reset benches, run-centre rule, synthesis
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

# Training length from the sequencer's parameters: settle 8, 16 words per
# offset step, 31 words per deskew code, and two clocks to decide each step
OFFSET_PASS = 7 * (8 + 16 + 2)
DESKEW      = 64 * (8 + 31 + 2) + 1
TRAINING    = 2 * OFFSET_PASS + DESKEW
CASES       = 11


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
    assert found == {"training_word_clocks": TRAINING, "wires_trained": 8, "failures": 0, "cases": CASES}
    assert TRAINING == 2989
    assert "miss:" not in done.stdout
    assert (folder / "logic_bench.log").exists()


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
    assert outputs == 458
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


# ---------------------------------------------------------------------------
# Reading the benches
# ---------------------------------------------------------------------------
GOOD = ("case normal: 8 mA, step 8.0 ps\n  wire 0: skew -212.0 ps\ncase closed_eye: 8 mA\n"
        "training_word_clocks = 2989\nwires_trained = 7\nchecks = 40\nfailures = 3\ncases = 2\n")


def test_read_known_answer():
    assert logic.read(GOOD) == {"training_word_clocks": 2989, "wires_trained": 7, "failures": 3, "cases": 2}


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
