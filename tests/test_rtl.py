# ---------------------------------------------------------------------------
# test_rtl.py    Icarus benches of the serialiser, FIFO and PRBS7 parts
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
PRODUCT = ["rtl/reset_sync.sv", "rtl/ser_32to16.sv", "rtl/des_16to32.sv", "rtl/rx_fifo.sv"]
SOURCE = "rtl/prbs7_gen.sv"
CHECK = "rtl/prbs7_chk.sv"

BENCHES = {
    "tb_source":   [SOURCE, "tests/rtl/tb_source.sv"],
    "tb_check":    [CHECK, "tests/rtl/tb_check.sv"],
    "tb_fifo":     [*PRODUCT, "tests/rtl/tb_fifo.sv"],
    "tb_loopback": [*PRODUCT, SOURCE, CHECK, "tests/rtl/serial_link.sv", "tests/rtl/tb_loopback.sv"],
}


# ---------------------------------------------------------------------------
# Build, run and read
# ---------------------------------------------------------------------------
def simulate(top):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *BENCHES[top]],
                              cwd=ROOT, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr == "", compiled.stderr
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def records(text, head):
    """Every line that starts with head, as a dict of its key=value fields."""
    found = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] == head:
            found.append(dict(re.findall(r"(\w+)=(-?\w+)", line)))
    return found


def one(rows, **match):
    chosen = [row for row in rows if all(row.get(key) == value for key, value in match.items())]
    assert len(chosen) == 1, f"expected one line with {match}, found {len(chosen)}"
    return {key: int(value) if re.fullmatch(r"-?\d+", value) else value for key, value in chosen[0].items()}


@pytest.fixture(scope="module")
def source():
    return records(simulate("tb_source"), "source")


@pytest.fixture(scope="module")
def check():
    return records(simulate("tb_check"), "check")


@pytest.fixture(scope="module")
def fifo():
    return records(simulate("tb_fifo"), "fifo")


@pytest.fixture(scope="module")
def loopback():
    text = simulate("tb_loopback")
    return records(text, "loopback"), records(text, "prbs_check")


# ---------------------------------------------------------------------------
# Product logic compiles clean
# ---------------------------------------------------------------------------
def test_product_lint():
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "/dev/null", *PRODUCT],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stderr


# ---------------------------------------------------------------------------
# PRBS7 source
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [127, 1, 53])
def test_source_matches_serial_reference(source, seed):
    row = one(source, seed=str(seed))
    assert row["words"] == 200 and row["bits"] == 6400
    assert row["mismatches"] == 0
    assert row["ones"] == 64 and row["period"] == 127


# ---------------------------------------------------------------------------
# PRBS7 checker
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["clean", "rotated", "gaps"])
def test_check_clean_stream(check, case):
    row = one(check, case=case)
    assert row["locked"] == 1 and row["errors"] == 0
    assert row["bits"] > 8000


def test_check_counts_each_flip_once(check):
    row = one(check, case="flipped")
    assert row["locked"] == 1 and row["bits"] > 9000
    assert row["errors"] == 8


@pytest.mark.parametrize("case", ["mirror", "prbs9", "zeros", "alternate"])
def test_check_no_lock_on_foreign_stream(check, case):
    row = one(check, case=case)
    assert row["locked"] == 0 and row["bits"] == 0 and row["errors"] == 0


# ---------------------------------------------------------------------------
# FIFO under a write clock phase sweep
# ---------------------------------------------------------------------------
def test_fifo_sweep_loses_nothing(fifo):
    rows = [row for row in fifo if row["case"] == "sweep"]
    assert len(rows) == 18
    for row in rows:
        values = {key: int(value) for key, value in row.items() if key != "case"}
        assert values["words"] >= 990, row
        assert values["lost"] == 0 and values["overflow"] == 0 and values["underflow"] == 0, row
        assert values["unknown"] == 0, row


def test_fifo_fast_write_clock_overflows(fifo):
    row = one(fifo, case="fast")
    assert row["overflow"] == 1 and row["lost"] > 0


def test_fifo_slow_write_clock_underflows(fifo):
    row = one(fifo, case="slow")
    assert row["underflow"] == 1 and row["overflow"] == 0


# ---------------------------------------------------------------------------
# Serialiser to deserialiser loopback
# ---------------------------------------------------------------------------
def test_loopback_words_bit_exact(loopback):
    row = one(loopback[0], path="words")
    assert row["pairing"] in (0, 1)
    assert row["words"] >= 390 and row["mismatches"] == 0 and row["unknown"] == 0


def test_loopback_prbs_bit_exact(loopback):
    row = one(loopback[0], path="prbs")
    assert row["offset"] >= 0 and row["bits"] >= 12000 and row["mismatches"] == 0


@pytest.mark.parametrize("path", ["direct", "fifo"])
def test_loopback_checker(loopback, path):
    row = one(loopback[1], path=path)
    assert row["locked"] == 1 and row["errors"] == 0 and row["bits"] >= 12000


def test_loopback_fifo_flags(loopback):
    row = one(loopback[0], path="fifo")
    assert row["overflow"] == 0 and row["underflow"] == 0


def test_outputs_known_after_reset(loopback):
    row = one(loopback[0], path="reset")
    assert row["unknown_outputs"] == 0
