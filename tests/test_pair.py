# ---------------------------------------------------------------------------
# test_pair.py    chiplet pair bench and its sideband
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import prbs  # noqa: E402

SIDEBAND = "rtl/sideband.sv"
PAIR     = ["bench/rtl/pair_phy.sv", "bench/rtl/pair_bench.sv"]
TOP      = "pair_bench"
FIGURES  = ["checks", "failures", "cases"]

# Deliberate test bugs, each a list of texts of rtl/sideband.sv and their
# replacements in a copy. MARKER_AS_PRBS sends markers for a PRBS7 request
# and reports PRBS7.
SINGLE_READ    = [("if (request_sync == request_last) request_accepted <= request_sync;",
                   "request_accepted <= request_sync;")]
BLIND_MATCH    = [("assign far_matches = request != OFF && side_request == request && state_accepted[2:1] == request;",
                   "assign far_matches = request != OFF;")]
MARKER_AS_PRBS = [("else if (request_accepted == PRBS)   transmit_next = PRBS;",
                   "else if (request_accepted == PRBS)   transmit_next = MARKER;"),
                  ("side_report  <= ready ? transmit_next : OFF;",
                   "side_report  <= ready ? (transmit_next == MARKER ? PRBS : transmit_next) : OFF;")]


def sources(sideband=SIDEBAND):
    return [name for name in logic.LOGIC if name != SIDEBAND] + [str(sideband)] + PAIR


def read(text):
    """Figures of a run and the names of its cases, checked against each other."""
    found = prbs.figures(text, FIGURES)
    names = [match[1] for match in re.finditer(r"^case (\w+): \S", text, re.MULTILINE)]
    if len(names) != found["cases"]:
        raise prbs.BenchError(f"{found['cases']} cases counted but {len(names)} described")
    if found["cases"] == 0 or found["checks"] == 0:
        raise prbs.BenchError("the bench ran no case")
    return found, names


def planted(folder, bug):
    """Image of the bench with texts of the sideband replaced."""
    text = (ROOT / SIDEBAND).read_text()
    for original, replacement in bug:
        assert text.count(original) == 1, f"planted bug no longer applies: {original}"
        text = text.replace(original, replacement)
    copy = pathlib.Path(folder) / "sideband.sv"
    copy.write_text(text)
    image, _ = prbs.build(folder, TOP, sources(copy))
    return image


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return prbs.build(tmp_path_factory.mktemp("pair"), TOP, sources())


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def test_pair_bench_builds_without_warnings(built):
    image, warnings = built
    assert image.exists()
    assert warnings == ""


def test_sideband_case_passes(built):
    found, names = read(prbs.simulate(built[0], ["+case=sideband"]))
    assert names == ["sideband"]
    assert found["failures"] == 0
    assert found["checks"] > 100


def test_together_case_trains_both_directions(built):
    text = prbs.simulate(built[0], ["+case=together"])
    found, names = read(text)
    assert names == ["together"]
    assert found["failures"] == 0
    assert "miss:" not in text
    for side in ("A", "B"):
        assert re.search(rf"^result together: {side} largest deskew distance", text, re.MULTILINE)


def test_unknown_case_runs_nothing_and_fails(built):
    with pytest.raises(prbs.BenchError, match="no case"):
        read(prbs.simulate(built[0], ["+case=nonesuch"]))


# ---------------------------------------------------------------------------
# Planted bugs
# ---------------------------------------------------------------------------
def test_single_read_of_the_request_is_caught(tmp_path):
    text = prbs.simulate(planted(tmp_path, SINGLE_READ), ["+case=sideband"])
    found, _ = read(text)
    assert found["failures"] > 0
    assert "miss: sideband: PRBS7 sent between idle and marker" in text


def test_match_without_the_report_is_caught_counting(tmp_path):
    text = prbs.simulate(planted(tmp_path, BLIND_MATCH), ["+case=together"])
    found, _ = read(text)
    assert found["failures"] > 0
    assert re.search(r"miss: together: [AB] counted \d+ offset words while", text)


def test_markers_for_prbs_are_caught_in_deskew(tmp_path):
    text = prbs.simulate(planted(tmp_path, MARKER_AS_PRBS), ["+case=together", "+watchdog=4000"])
    found, _ = read(text)
    assert found["failures"] > 0
    assert re.search(r"miss: together: [AB] counted deskew words with markers arriving on \d+ clocks", text)


# ---------------------------------------------------------------------------
# Reading the output
# ---------------------------------------------------------------------------
GOOD = """case together: A and B released on the same word clock
result together: both done 3159 word clocks after the last event
case late: B released 70,000 word clocks after A
checks = 120
failures = 2
cases = 2
"""


def test_read_gives_figures_and_names():
    found, names = read(GOOD)
    assert found == {"checks": 120, "failures": 2, "cases": 2}
    assert names == ["together", "late"]


@pytest.mark.parametrize("broken", [
    GOOD.replace("failures = 2\n", ""),
    GOOD.replace("cases = 2", "cases = 3"),
    GOOD.replace("case late: B released", "late: B released"),
    GOOD.replace("checks = 120", "checks = many"),
    GOOD + "failures = 0\n",
    GOOD.replace("checks = 120", "checks = 0"),
    "",
])
def test_read_rejects_broken_output(broken):
    with pytest.raises(prbs.BenchError):
        read(broken)
