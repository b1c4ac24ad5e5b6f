# ---------------------------------------------------------------------------
# test_merge_fingers.py    merged select netlist against Magic's and the RC figures
# ---------------------------------------------------------------------------
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import merge_fingers  # noqa: E402
import select_rc  # noqa: E402
import sim  # noqa: E402
import edge  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "tx_select.spice"
MERGED = ROOT / "build" / "extracted" / "tx_select_merged.spice"
HEADS = ROOT / "layout" / "tx_select_heads.txt"
RUNS = ROOT / "build" / "tests" / "merge"
TERMINATION_TOLERANCE = 0.02


def merged_case(name="fingers.spice", heads="heads.txt", keep=False):
    table = merge_fingers.read_heads((CASES / heads).read_text())
    return merge_fingers.merge((CASES / name).read_text(), table, keep)


def mosfets(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            name, nets, model, params = merge_fingers.instance(line)
            found[tuple(nets) + (params["w"],)] = {key: float(value) for key, value in params.items()}
    return found


# ---------------------------------------------------------------------------
# Merge on a case with known answers
# ---------------------------------------------------------------------------
def test_fingers_merge_by_nets_and_size():
    text, fingers, instances = merged_case()
    assert (fingers, instances) == (5, 3)
    found = mosfets(text)
    assert set(found) == {("a", "g", "s", "vss", "5"), ("b", "g", "s", "vss", "5"), ("b", "g", "s", "vss", "4")}
    merged = found[("a", "g", "s", "vss", "5")]
    assert merged["m"] == 3 and merged["mult"] == 3


def test_swapped_finger_carries_its_areas_with_it():
    merged = mosfets(merged_case()[0])[("a", "g", "s", "vss", "5")]
    # X1 is written source first, so its ad=3 belongs to net a's side as `as`
    assert merged["ad"] == pytest.approx(1.0)
    assert merged["as"] == pytest.approx(5.5 / 3)
    assert merged["pd"] == pytest.approx(4.0)
    assert merged["ps"] == pytest.approx(16 / 3)


def test_capacitors_and_other_devices_are_copied():
    text = merged_case()[0]
    assert "Cw0 a b 1.5e-15" in text
    assert "Cw1 s vss 2e-15" in text
    assert "X6 g vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15" in text
    assert text.splitlines()[0].startswith("* cell, extracted by Magic")


def test_heads_set_the_resistor_r():
    text = merged_case()[0]
    assert re.search(r"(?m)^X5 vdd pad sky130_fd_pr__res_generic_po w=12 l=8\.8 r=11\.25$", text)


def test_keep_fingers_only_adds_heads():
    text, fingers, instances = merged_case(keep=True)
    assert fingers == 5
    assert len([line for line in text.splitlines() if "nfet" in line]) == 5
    assert "r=11.25" in text
    assert "merged" not in text.splitlines()[0]


def test_mode_switches_merge_by_model_and_orientation():
    text, fingers, instances = merged_case("mode.spice")
    assert (fingers, instances) == (5, 4)
    found = mosfets(text)
    assert set(found) == {("ibias", "mode", "tailb", "vss", "2"), ("tailb", "moden", "vss", "vss", "1"),
                          ("moden", "mode", "vss", "vss", "0.5"), ("moden", "mode", "vdd", "vdd", "1")}

    # the pass's fingers share the tailb strip and are written in both
    # orientations, so each side keeps its own mean area
    both = found[("ibias", "mode", "tailb", "vss", "2")]
    assert both["m"] == 2 and both["mult"] == 2
    assert (both["ad"], both["as"]) == pytest.approx((0.58, 0.28))
    assert (both["pd"], both["ps"]) == pytest.approx((4.58, 2.28))
    assert re.search(r"(?m)^XM\d+ moden mode vdd vdd sky130_fd_pr__pfet_01v8 .* m=1 mult=1$", text)
    assert re.search(r"(?m)^XM\d+ moden mode vss vss sky130_fd_pr__nfet_01v8 .* m=1 mult=1$", text)


@pytest.mark.parametrize("name, heads, message", [
    ("nf.spice", "heads.txt", "nf=2"),
    ("garbled.spice", "heads.txt", "not a number"),
    ("fingers.spice", "two_heads.txt", "reach no back-termination"),
])
def test_bad_input_fails(name, heads, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merged_case(name, heads)


def test_missing_head_fails():
    with pytest.raises(merge_fingers.MergeError, match="no single head line"):
        merge_fingers.merge((CASES / "fingers.spice").read_text(), {"other": 5.0})


def test_empty_inputs_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_heads("# nothing here\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("", {"pad": 1.0})


def test_command_fails_on_a_missing_file(tmp_path):
    status = merge_fingers.main([str(tmp_path / "none.spice"), str(CASES / "heads.txt"), str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


# ---------------------------------------------------------------------------
# The drawn select
# ---------------------------------------------------------------------------
def built(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make layout")
    return path


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        pytest.fail(f"ngspice failed in {folder}")
    return log


def select_edges(netlist, name):
    """Worst edge and swing of bench select at tt on the given select netlist,
    8 mA run alone."""
    folder = RUNS / name
    text = sim.prepare(ROOT / "bench" / "blocks" / "select.sp", "tt", [("modes", "0")])
    title, _, rest = text.partition("\n")
    run_deck(folder, f"{title}\n.include {netlist}\n{rest}")
    found = edge.pad_edges(*edge.read_pads(folder / "select_pads.txt"), 5e-9)
    return max(found["rise"], found["fall"]), found["swing"]


def test_drawn_body_matches_the_rc_figures():
    heads, _ = select_rc.read_heads(built(HEADS).read_text())
    drawn = select_rc.bodies(built(EXTRACTED).read_text())
    assert drawn == {pad: head[:2] for pad, head in heads.items()}, \
        "the drawing changed since layout/tx_select_heads.txt: run make select-rc"


def test_merged_select_edges_equal_magics():
    heads = merge_fingers.read_heads(built(HEADS).read_text())
    fingers, _, _ = merge_fingers.merge(built(EXTRACTED).read_text(), heads, keep_fingers=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "fingers.spice").write_text(fingers)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        each = pool.submit(select_edges, RUNS / "fingers.spice", "fingers")
        merged = pool.submit(select_edges, built(MERGED), "merged")
        (edge_each, swing_each), (edge_merged, swing_merged) = each.result(), merged.result()
    assert abs(edge_merged - edge_each) < 0.1e-12
    assert abs(swing_merged - swing_each) < 0.1e-3


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_simulated_termination_within_two_percent_of_rc_extraction(corner):
    _, extracted = select_rc.read_heads(built(HEADS).read_text())
    header = built(ROOT / "build" / "corners" / f"{corner}.spice")
    folder = RUNS / f"termination_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    simulated = select_rc.terminations(header, built(MERGED), folder / "termination.sp")
    for pad, value in simulated.items():
        assert abs(value / extracted[(corner, pad)] - 1) <= TERMINATION_TOLERANCE, \
            (corner, pad, value, extracted[(corner, pad)])
