# ---------------------------------------------------------------------------
# test_prbs.py    PRBS7 word generator, checker and their bench
# ---------------------------------------------------------------------------
import os
import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import prbs  # noqa: E402

WORDS   = 127
REPLAY  = "bench/rtl/prbs_replay.sv"
RESULTS = ["entries", "locked", "lock_entry", "bits", "errors_even", "errors_odd", "unknown"]


# ---------------------------------------------------------------------------
# Serial streams, b[n] = b[n-6] ^ b[n-7] as in the logic
# ---------------------------------------------------------------------------
def serial(count, state=0x7F, taps=(7, 6)):
    return [int(bit) for bit in measure.prbs7(taps=taps, length=count, state=state)]


def pack(bits):
    """32-bit words, first bit in bit 0."""
    assert len(bits) % 32 == 0
    return [sum(bit << i for i, bit in enumerate(bits[start:start + 32])) for start in range(0, len(bits), 32)]


def prbs_words(count, state=0x7F):
    return pack(serial(32 * count, state))


# ---------------------------------------------------------------------------
# Bench as sign-off runs it
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    done = subprocess.run([sys.executable, "bench/prbs.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return done, folder


def test_bench_figures(bench_run):
    done, folder = bench_run
    assert done.returncode == 0, done.stderr
    assert done.stderr == "", done.stderr
    found = prbs.figures(done.stdout, prbs.FIGURES)
    assert found["mismatches"] == 0
    assert found["bits"] == WORDS * 32
    assert found["hold_changes"] == 0
    assert found["checker_locked"] == 1
    assert found["checker_bits"] == (WORDS - 2) * 32
    assert found["checker_even_errors"] == 1
    assert found["checker_odd_errors"] == 1
    assert (folder / "prbs_bench.vvp").exists() and (folder / "prbs_bench.log").exists()


def test_bench_fails_without_simulator(tmp_path):
    done = subprocess.run([sys.executable, "bench/prbs.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "mismatches" not in done.stdout


# ---------------------------------------------------------------------------
# Generator against the Python reference
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    image, warnings = prbs.build(tmp_path_factory.mktemp("generator"), "prbs_bench", prbs.LOGIC + [prbs.BENCH])
    assert warnings == "", warnings
    return image


def dumped(text):
    words = {}
    for line in text.splitlines():
        if line.startswith("word "):
            _, index, value = line.split()
            words[int(index)] = int(value, 16)
    assert sorted(words) == list(range(WORDS))
    return [words[index] for index in range(WORDS)]


@pytest.mark.parametrize("seed", [0x35, 0x01, 0x40, 0x7F])
def test_generator_matches_serial_reference(bench_image, seed):
    text = prbs.simulate(bench_image, [f"+seed={seed}", "+words"])
    found = prbs.figures(text, prbs.FIGURES)
    assert found["mismatches"] == 0 and found["bits"] == WORDS * 32
    assert dumped(text) == prbs_words(WORDS, seed)


def test_generator_is_true_prbs7(bench_image):
    text = prbs.simulate(bench_image, ["+words"])
    bits = [(word >> i) & 1 for word in dumped(text) for i in range(32)]
    assert sum(bits[:127]) == 64
    assert bits[127:254] == bits[:127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert all(any(bits[n:n + 7]) for n in range(len(bits) - 6))


def test_generator_zero_seed_sends_from_all_ones(bench_image):
    text = prbs.simulate(bench_image, ["+seed=0", "+reference=127", "+words"])
    assert prbs.figures(text, prbs.FIGURES)["mismatches"] == 0
    assert dumped(text) == prbs_words(WORDS, 0x7F)


@pytest.mark.parametrize("reference", [0x56, 0x34])
def test_bench_catches_wrong_reference(bench_image, reference):
    # 0x56 is the seed 0x35 in reversed bit order, 0x34 differs in its oldest bit
    text = prbs.simulate(bench_image, ["+seed=53", f"+reference={reference}"])
    assert prbs.figures(text, prbs.FIGURES)["mismatches"] > 1000


# ---------------------------------------------------------------------------
# Checker on replayed streams
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    images = {}

    def run(entries, **parameters):
        key = tuple(sorted(parameters.items()))
        if key not in images:
            name = "_".join(f"{k}{v}" for k, v in key) or "default"
            image, warnings = prbs.build(folder / name, "prbs_replay", prbs.LOGIC + [REPLAY], parameters)
            assert warnings == "", warnings
            images[key] = image
        path = folder / f"entries_{len(list(folder.glob('entries_*')))}.hex"
        path.write_text("".join(f"{(clear << 33) | (valid << 32) | word:09x}\n" for word, valid, clear in entries))
        found = prbs.figures(prbs.simulate(images[key], [f"+entries={path}", f"+count={len(entries)}"]), RESULTS)
        assert found["entries"] == len(entries)
        assert found["unknown"] == 0
        return found

    return run


def stream(words, flips=(), valid=None, clear=()):
    """Entries from words, with (word, bit) flips, valid flags and clear entries."""
    words = list(words)
    for index, bit in flips:
        words[index] ^= 1 << bit
    valid = valid or [1] * len(words)
    return [(word, valid[index], int(index in clear)) for index, word in enumerate(words)]


@pytest.mark.parametrize("offset", [0, 1, 5, 7, 13, 25, 26, 31, 33, 70])
def test_checker_self_synchronises(replay, offset):
    count = 60
    # The last junk bit is the complement of the bit that would precede the
    # sequence (1 for state 0x7f), so the stream is PRBS7 from offset on only.
    junk = random.Random(offset).choices((0, 1), k=offset)[:-1] + [0] if offset else []
    bits = junk + serial(32 * count - offset)
    found = replay(stream(pack(bits)))
    lock = max(1, -(-(offset + 7) // 32))
    assert found["locked"] == 1 and found["lock_entry"] == lock
    assert found["errors_even"] == 0 and found["errors_odd"] == 0
    assert found["bits"] == (count - lock - 1) * 32


@pytest.mark.parametrize("kind", ["zeros", "ones", "alternate", "inverted", "mirror", "random"])
def test_checker_never_locks_on_other_streams(replay, kind):
    count = 60
    bits = {
        "zeros":     [0] * (32 * count),
        "ones":      [1] * (32 * count),
        "alternate": [n % 2 for n in range(32 * count)],
        "inverted":  [1 - bit for bit in serial(32 * count)],
        "mirror":    serial(32 * count, taps=(7, 1)),
        "random":    random.Random(11).choices((0, 1), k=32 * count),
    }[kind]
    found = replay(stream(pack(bits)))
    assert found["locked"] == 0 and found["lock_entry"] == -1
    assert found["bits"] == 0 and found["errors_even"] == 0 and found["errors_odd"] == 0


@pytest.mark.parametrize("bit", [0, 1, 10, 23, 24, 25, 30, 31])
def test_checker_one_flip_one_error(replay, bit):
    found = replay(stream(prbs_words(60), flips=[(20, bit)]))
    assert found["locked"] == 1 and found["bits"] == 58 * 32
    assert (found["errors_even"], found["errors_odd"]) == ((1, 0) if bit % 2 == 0 else (0, 1))


@pytest.mark.parametrize("even, odd", [(2, 3), (3, 2)])
def test_checker_counts_each_parity(replay, even, odd):
    flips = [(10 + n, 4 * n) for n in range(even)] + [(30 + n, 31 - 4 * n) for n in range(odd)]
    assert sum(bit % 2 == 0 for _, bit in flips) == even
    found = replay(stream(prbs_words(60), flips=flips))
    assert (found["errors_even"], found["errors_odd"]) == (even, odd)


def test_checker_flip_before_lock_is_not_counted(replay):
    found = replay(stream(prbs_words(60), flips=[(1, 3)]))
    assert found["lock_entry"] == 2 and found["bits"] == 57 * 32
    assert found["errors_even"] == 0 and found["errors_odd"] == 0


def test_checker_skips_invalid_words(replay):
    words = prbs_words(40)
    junk = random.Random(3)
    entries = []
    for index, word in enumerate(words):
        entries.append((word, 1, 0))
        if index % 3 == 1:
            entries.append((junk.getrandbits(32), 0, 0))
    found = replay(entries)
    assert found["locked"] == 1 and found["bits"] == 38 * 32
    assert found["errors_even"] == 0 and found["errors_odd"] == 0


def test_checker_clear_restarts(replay):
    found = replay(stream(prbs_words(60), flips=[(10, 4), (45, 7)], clear=[30]))
    assert found["locked"] == 1 and found["lock_entry"] == 32
    assert found["bits"] == 27 * 32
    assert (found["errors_even"], found["errors_odd"]) == (0, 1)


@pytest.mark.parametrize("lock_bits, lock", [(25, 0), (26, 1)])
def test_checker_loads_seven_bits_first(replay, lock_bits, lock):
    # From 1000001 on, word bits 1 to 6 also fit the all-zero state left by
    # reset, so only the load count keeps them out of the run.
    bits = serial(127 + 32 * 20)
    start = next(n for n in range(127) if bits[n:n + 7] == [1, 0, 0, 0, 0, 0, 1])
    found = replay(stream(pack(bits[start:start + 32 * 20])), LOCK_BITS=lock_bits)
    assert found["lock_entry"] == lock and found["bits"] == (20 - lock - 1) * 32
    assert found["errors_even"] == 0 and found["errors_odd"] == 0


@pytest.mark.parametrize("lock_bits, lock", [(32, 1), (57, 1), (58, 2), (89, 2), (90, 3)])
def test_checker_lock_run_spans_words(replay, lock_bits, lock):
    found = replay(stream(prbs_words(20)), LOCK_BITS=lock_bits)
    assert found["lock_entry"] == lock and found["bits"] == (20 - lock - 1) * 32


@pytest.mark.parametrize("after, bits, errors", [(7, 224, 112), (8, 255, 128), (30, 255, 255)])
def test_checker_counters_saturate(replay, after, bits, errors):
    words = prbs_words(2 + after)
    inverted = words[:2] + [word ^ 0xFFFFFFFF for word in words[2:]]
    found = replay(stream(inverted), COUNT_BITS=8)
    assert found["bits"] == bits
    assert found["errors_even"] == errors and found["errors_odd"] == errors


def test_replay_without_entries_fails(replay, tmp_path):
    image, _ = prbs.build(tmp_path, "prbs_replay", prbs.LOGIC + [REPLAY])
    with pytest.raises(prbs.BenchError, match="missing"):
        prbs.figures(prbs.simulate(image), RESULTS)


# ---------------------------------------------------------------------------
# Reading the figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    text = "VCD info\nmismatches = 3\nbits = 4064\nother = 9\n lock_entry = -1 \n"
    assert prbs.figures(text, ["bits", "mismatches", "lock_entry"]) == {"bits": 4064, "mismatches": 3,
                                                                     "lock_entry": -1}


@pytest.mark.parametrize("text, message", [
    ("mismatches = 0\n", "missing"),
    ("", "missing"),
    ("mismatches = 0\nbits = x\n", "not an integer"),
    ("mismatches = 0\nbits = 40.5\n", "not an integer"),
    ("mismatches = 0\nbits = 4064\nbits = 4064\n", "twice"),
])
def test_figures_rejects_bad_output(text, message):
    with pytest.raises(prbs.BenchError, match=message):
        prbs.figures(text, ["mismatches", "bits"])


def test_build_rejects_missing_source(tmp_path):
    with pytest.raises(prbs.BenchError, match="does not compile"):
        prbs.build(tmp_path, "prbs_bench", prbs.LOGIC + ["bench/rtl/no_such_bench.sv"])


# ---------------------------------------------------------------------------
# Lint and synthesis of the logic
# ---------------------------------------------------------------------------
def test_logic_lint():
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "/dev/null", *prbs.LOGIC],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stderr


# The generator resets asynchronously. The checker's clock runs through reset,
# so its flops take reset on the clock edge.
@pytest.mark.parametrize("top, reset_flop", [("prbs7_gen", "$_DFFE_PP0P_"), ("prbs7_chk", "$_SDFFE_PP0P_")])
def test_logic_synthesises(tmp_path, top, reset_flop):
    log = tmp_path / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                           f"read_slang rtl/{top}.sv; synth -top {top}; check -assert; stat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = log.read_text()
    assert "_DLATCH_" not in text and "$dlatch" not in text
    assert reset_flop in text
