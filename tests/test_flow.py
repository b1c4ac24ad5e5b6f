# ---------------------------------------------------------------------------
# test_flow.py    flow script's report parsing and failure paths
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def timing_text(corner="slow", setup="-0.412", hold="0.087", derate="5", endpoints="9123"):
    return (f"OpenROAD banner\n"
            f"foyer_timing corner {corner}\n"
            f"foyer_timing derate_pct {derate}\n"
            f"foyer_timing endpoints {endpoints}\n"
            f"foyer_timing setup_slack_ns {setup}\n"
            f"foyer_timing hold_slack_ns {hold}\n"
            f"Design area 250000 u^2 45% utilization.\n")


def path_report(slacks, path_type="max"):
    checks = [{"type": "check", "path_group": "clk250", "path_type": path_type,
               "startpoint": f"start{i}/CLK", "endpoint": f"end{i}/D", "slack": slack * 1e-9}
              for i, slack in enumerate(slacks)]
    return json.dumps({"checks": checks})


# ---------------------------------------------------------------------------
# Corner figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    figures = flow.timing_figures(timing_text(), "slow", 5)
    assert figures == {"setup": -0.412, "hold": 0.087, "endpoints": 9123}


def test_figures_keyed_by_name_not_order():
    lines = timing_text(setup="0.250", hold="-0.031").splitlines(True)
    lines[4], lines[5] = lines[5], lines[4]
    figures = flow.timing_figures("".join(lines).replace("corner slow", "corner fast"), "fast", 5)
    assert figures["setup"] == 0.250 and figures["hold"] == -0.031


@pytest.mark.parametrize("corner, asked", [("slow", "fast"), ("fast", "slow")])
def test_swapped_corner_raises(corner, asked):
    with pytest.raises(flow.FlowError, match="corner"):
        flow.timing_figures(timing_text(corner=corner), asked, 5)


@pytest.mark.parametrize("text", [
    timing_text().replace("foyer_timing setup_slack_ns -0.412\n", ""),
    timing_text().replace("foyer_timing hold_slack_ns 0.087\n", ""),
    timing_text().replace("foyer_timing corner slow\n", ""),
    timing_text(setup="abc"),
    timing_text(hold="nan"),
    timing_text(setup="INF"),
    timing_text(derate="10"),
    timing_text(endpoints="0"),
    timing_text() + "foyer_timing hold_slack_ns 0.5\n",
    "",
])
def test_garbled_figures_raise(text):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text, "slow", 5)


# ---------------------------------------------------------------------------
# Path reports
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("slacks", [[0.3, -0.25, 1.2], [1.2, 0.3, -0.25]])
def test_paths_worst_first_in_either_order(slacks):
    paths = flow.timing_paths(path_report(slacks), "slow", "setup")
    assert [round(path["slack"], 6) for path in paths] == [-0.25, 0.3, 1.2]
    assert paths[0]["corner"] == "slow" and paths[0]["kind"] == "setup"
    assert paths[0]["start"] == f"start{slacks.index(-0.25)}/CLK"


@pytest.mark.parametrize("kind, path_type", [("setup", "min"), ("hold", "max")])
def test_swapped_setup_hold_report_raises(kind, path_type):
    with pytest.raises(flow.FlowError, match="path"):
        flow.timing_paths(path_report([0.1], path_type), "fast", kind)


def test_worst_path_must_match_figure():
    paths = flow.timing_paths(path_report([-0.25, 0.3]), "slow", "setup")
    flow.matched_worst(-0.2504, paths, "slow", "setup")
    with pytest.raises(flow.FlowError, match="worst setup"):
        flow.matched_worst(0.087, paths, "slow", "setup")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"checks": []}), json.dumps({"paths": []}),
                                  json.dumps({"checks": [{"path_type": "max", "slack": 1e-9}]}),
                                  path_report([0.5]).replace("5e-10", "\"fast\"")])
def test_garbled_paths_raise(text):
    with pytest.raises(flow.FlowError):
        flow.timing_paths(text, "slow", "setup")


@pytest.mark.parametrize("order", [1, -1])
def test_listing_keeps_failing_paths_worst_first(order):
    paths = [{"start": "a", "end": "b", "group": "clk125", "slack": -0.1, "corner": "slow", "kind": "setup"},
             {"start": "c", "end": "d", "group": "clk250", "slack": -0.7, "corner": "fast", "kind": "hold"},
             {"start": "e", "end": "f", "group": "clk250", "slack": 0.4, "corner": "slow", "kind": "setup"}][::order]
    lines = flow.worst_listing(paths).splitlines()
    assert len(lines) == 3
    assert lines[1].split()[:3] == ["-0.700", "fast", "hold"] and lines[2].split()[:3] == ["-0.100", "slow", "setup"]


# ---------------------------------------------------------------------------
# Route log
# ---------------------------------------------------------------------------
def test_route_violations_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 412.\n"
           "[INFO DRT-0199]   Number of violations = 17.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(log) == 3


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = x.\n",
                                 "Number of violations: 0\n"])
def test_route_log_without_count_raises(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


# ---------------------------------------------------------------------------
# Antenna check
# ---------------------------------------------------------------------------
ANTENNA_LOG = ("[INFO ANT-0002] Found 7 net violations.\n"
               "[INFO ANT-0001] Found 9 pin violations.\n"
               "[INFO DRT-0199]   Number of violations = 0.\n"
               "[INFO ANT-0002] Found 3 net violations.\n"
               "[INFO ANT-0001] Found 4 pin violations.\n")


def test_antenna_last_net_count():
    assert flow.antenna_violations(ANTENNA_LOG, "Net: a\nNet: b\nNet: c\n") == 3


def test_antenna_zero_with_empty_report():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.antenna_violations(log, "") == 0


@pytest.mark.parametrize("log, report", [
    ("", ""),
    ("[INFO ANT-0001] Found 0 pin violations.\n", ""),
    ("[INFO ANT-0002] Found x net violations.\n", "Net: a\n"),
    ("[INFO ANT-0002] Found -2 net violations.\n", "Net: a\n"),
    ("[INFO ANT-0002] Found 0 net violations.\n", None),
    ("[INFO ANT-0002] Found 0 net violations.\n", "Net: a\n"),
    (ANTENNA_LOG, ""),
])
def test_antenna_garbled_or_inconsistent_raises(log, report):
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(log, report)


# ---------------------------------------------------------------------------
# Stage times
# ---------------------------------------------------------------------------
def stage_log(elapsed="16:59.88", user="2287.99", system="89.99", peak="1210352"):
    return (f"Took 439 seconds: pin_access\n"
            f"Elapsed time: {elapsed}[h:]min:sec. CPU time: user {user} sys {system} (233%). "
            f"Peak memory: {peak}KB.\n")


@pytest.mark.parametrize("elapsed, seconds", [("16:59.88", 1019.88), ("1:31:19", 5479.0), ("0:02.31", 2.31)])
def test_stage_time_known_answer(elapsed, seconds):
    stage = flow.stage_time(stage_log(elapsed=elapsed), "5_1_grt")
    assert stage["wall"] == pytest.approx(seconds)
    assert stage["cpu"] == pytest.approx(2377.98) and stage["peak_mb"] == pytest.approx(1181.98, abs=0.01)


@pytest.mark.parametrize("text", ["", stage_log(elapsed="16:5x.88"), stage_log(peak="1.2e6"),
                                  stage_log().replace("Peak memory", "Peak")])
def test_stage_time_garbled_raises(text):
    with pytest.raises(flow.FlowError, match="5_2_route"):
        flow.stage_time(text, "5_2_route")


@pytest.mark.parametrize("order", [1, -1])
def test_stage_listing_totals(order):
    stages = [{"stage": "3_3_place_gp", "wall": 109.0, "cpu": 194.9, "peak_mb": 548.3},
              {"stage": "5_2_route", "wall": 1200.0, "cpu": 4000.0, "peak_mb": 2999.0}][::order]
    total = flow.stage_listing(stages).splitlines()[-1].split()
    assert total == ["total", "1309", "4195", "2999"]


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------
def script(tmp_path, **changes):
    env = {key: value for key, value in os.environ.items() if key not in ("FLOW_HOME", "SIGNOFF_DIR")}
    env.update(SIGNOFF_DIR=str(tmp_path / "run"), **changes)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=env, capture_output=True, text=True)


def test_script_without_flow_home_fails(tmp_path):
    done = script(tmp_path)
    assert done.returncode != 0 and "FLOW_HOME" in done.stderr and done.stdout == ""


def test_script_fails_when_flow_fails(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("print-%:\n\t@echo '$* = /nokit/$*.lib'\n\n"
                                   "all:\n\t@echo stage failed; exit 2\n\n.DEFAULT_GOAL := all\n")
    done = script(tmp_path, FLOW_HOME=str(home), PDK_ROOT=str(tmp_path))
    assert done.returncode != 0 and "status 2" in done.stderr
    assert done.stdout == ""
