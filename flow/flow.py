#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py    stock OpenROAD flow on foyer_top, timed per corner
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
CONFIG   = FLOW / "config.mk"
SDC      = FLOW / "foyer_top.sdc"
TIMING   = FLOW / "timing.tcl"
DESIGN   = "foyer_top"
PLATFORM = "sky130hd"
VARIANT  = "base"

CORNERS    = ("slow", "fast")
DERATE_PCT = 5
THREADS    = 4
WORST_LIST = 30


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------
TIMING_LINE = re.compile(r"^foyer_timing (\w+) (\S+)$", re.MULTILINE)
VIOLATIONS  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
AREA        = re.compile(r"^Design area (\S+) um?\^2 (\S+)% utilization", re.MULTILINE)
ANTENNAS    = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.MULTILINE)
ELAPSED     = re.compile(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+) "
                         r"\(\d+%\)\. Peak memory: (\d+)KB\.\s*$", re.MULTILINE)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def timing_figures(text, corner, derate_pct):
    """Setup and hold slack (ns) and endpoint count from timing.tcl's output at one corner."""
    found = {}
    for key, value in TIMING_LINE.findall(text):
        if key in found:
            raise FlowError(f"timing output holds {key} twice")
        found[key] = value
    for key in ("corner", "derate_pct", "endpoints", "setup_slack_ns", "hold_slack_ns"):
        if key not in found:
            raise FlowError(f"timing output at {corner} has no {key} line")
    if found["corner"] != corner:
        raise FlowError(f"timing output is for corner {found['corner']}, not {corner}")
    if number(found["derate_pct"], "derate") != derate_pct:
        raise FlowError(f"timing ran with a derate of {found['derate_pct']} %, not {derate_pct} %")
    endpoints = number(found["endpoints"], "endpoint count")
    if endpoints < 1 or endpoints != int(endpoints):
        raise FlowError(f"timing at {corner} found {found['endpoints']} endpoints")
    return {"setup": number(found["setup_slack_ns"], "setup slack"),
            "hold": number(found["hold_slack_ns"], "hold slack"),
            "endpoints": int(endpoints)}


def timing_paths(text, corner, kind):
    """Paths of an OpenSTA JSON report, each with start, end, group, slack (ns), corner and kind."""
    wanted = {"setup": "max", "hold": "min"}[kind]
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{kind} paths at {corner} are not an OpenSTA JSON report: {error}") from error
    if not isinstance(checks, list) or not checks:
        raise FlowError(f"{kind} paths at {corner} hold no path")
    paths = []
    for check in checks:
        try:
            path_type, slack = check["path_type"], check["slack"]
            path = {"start": str(check["startpoint"]), "end": str(check["endpoint"]),
                    "group": str(check["path_group"]), "slack": number(str(slack), "path slack") * 1e9,
                    "corner": corner, "kind": kind}
        except (KeyError, TypeError) as error:
            raise FlowError(f"a {kind} path at {corner} lacks a field: {error}") from error
        if path_type != wanted:
            raise FlowError(f"the {kind} report at {corner} holds a {path_type} path")
        paths.append(path)
    return sorted(paths, key=lambda path: path["slack"])


def matched_worst(figure, paths, corner, kind):
    """The worst path's slack must be the reported worst slack of that kind and corner."""
    worst = paths[0]["slack"]
    if abs(worst - figure) > 1e-3:
        raise FlowError(f"worst {kind} path at {corner} has {worst:.4f} ns against a worst slack of {figure:.4f} ns")


def route_violations(text):
    """The detailed router's last count of violations."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed route log holds no count of violations")
    return int(counts[-1])


def antenna_violations(text, report):
    """Nets over the antenna ratios in the stock flow's last check after detailed routing.

    The count comes from the route log. The check's own report lists each
    violating net, so it must be empty exactly when the count is zero.
    """
    counts = ANTENNAS.findall(text)
    if not counts:
        raise FlowError("the detailed route log holds no antenna check")
    if not counts[-1].isdigit():
        raise FlowError(f"the antenna check counted {counts[-1]!r} nets")
    count = int(counts[-1])
    if report is None:
        raise FlowError("the antenna check left no report")
    if (count == 0) != (report.strip() == ""):
        raise FlowError(f"the antenna check counted {count} nets against a report of {len(report.splitlines())} lines")
    return count


def stage_time(text, stage):
    """Wall and CPU seconds and peak memory (MB) of one stage from its log's last line of totals."""
    found = ELAPSED.findall(text)
    if not found:
        raise FlowError(f"the log of stage {stage} holds no elapsed time")
    elapsed, user, system, peak = found[-1]
    wall = 0.0
    for part in elapsed.split(":"):
        wall = 60 * wall + number(part, f"elapsed time of {stage}")
    return {"stage": stage, "wall": wall, "cpu": float(user) + float(system), "peak_mb": int(peak) / 1024}


def stage_listing(stages):
    lines = [f"{'stage':24}  {'wall_s':>7}  {'cpu_s':>7}  {'peak_mb':>7}"]
    lines += [f"{stage['stage']:24}  {stage['wall']:7.0f}  {stage['cpu']:7.0f}  {stage['peak_mb']:7.0f}"
              for stage in stages]
    lines.append(f"{'total':24}  {sum(stage['wall'] for stage in stages):7.0f}  "
                 f"{sum(stage['cpu'] for stage in stages):7.0f}  {max(stage['peak_mb'] for stage in stages):7.0f}")
    return "\n".join(lines) + "\n"


def worst_listing(paths, count=WORST_LIST):
    failing = sorted((path for path in paths if path["slack"] < 0), key=lambda path: path["slack"])
    lines = [f"{'slack_ns':>9}  {'corner':6}  {'check':5}  {'group':14}  start -> end"]
    lines += [f"{path['slack']:9.3f}  {path['corner']:6}  {path['kind']:5}  {path['group']:14}  "
              f"{path['start']} -> {path['end']}" for path in failing[:count]]
    if not failing:
        lines.append("no failing path")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{' and '.join(missing)} must be set")
    home = pathlib.Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file():
        raise FlowError(f"no stock flow Makefile under FLOW_HOME={home}")
    return home


def make_command(home, work, *targets):
    return ["make", "-C", str(home), "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def variable(home, work, name):
    done = subprocess.run(make_command(home, work, "--no-print-directory", f"print-{name}"),
                          capture_output=True, text=True)
    match = re.search(rf"^{name}\s*[:=]\s*(\S.*)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match:
        raise FlowError(f"the flow did not give {name}:\n{done.stdout}{done.stderr}")
    return match.group(1).split()


def run_flow(home, work, log):
    with open(log, "w") as stream:
        done = subprocess.run(make_command(home, work), stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"the stock flow ended with status {done.returncode} (log {log}):\n{tail}")


def corner_timing(results, corner, library, folder):
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, library):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    stem = folder / f"timing_{corner}"
    env = dict(os.environ, FOYER_ODB=str(odb), FOYER_SPEF=str(spef), FOYER_LIB=str(library),
               FOYER_SDC=str(SDC), FOYER_CORNER=corner, FOYER_DERATE_PCT=str(DERATE_PCT), FOYER_PATHS=str(stem))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(TIMING)],
                          env=env, capture_output=True, text=True)
    stem.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} ended with status {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")

    figures = timing_figures(done.stdout, corner, DERATE_PCT)
    area = AREA.search(done.stdout)
    figures["area"] = f"{area.group(1)} um2 at {area.group(2)} %" if area else "not reported"
    paths = []
    for kind in ("setup", "hold"):
        report = pathlib.Path(f"{stem}_{kind}.json")
        if not report.is_file():
            raise FlowError(f"{report} is missing")
        found = timing_paths(report.read_text(), corner, kind)
        matched_worst(figures[kind], found, corner, kind)
        paths += found
    return figures, paths


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--resume", action="store_true", help="keep the run folder's earlier stages")
    arguments = parser.parse_args()

    started = time.monotonic()
    try:
        home = environment()
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)

        # Stages of an earlier run would be taken as done by make
        if not arguments.resume:
            for part in ("logs", "objects", "reports", "results"):
                shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)

        libraries = {corner: variable(home, work, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
        for corner, files in libraries.items():
            if len(files) != 1:
                raise FlowError(f"corner {corner} names {len(files)} Liberty files, not one")

        run_flow(home, work, work / "flow.log")

        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        results = work / "results" / PLATFORM / DESIGN / VARIANT
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        route_text = route_log.read_text(errors="replace")
        violations = route_violations(route_text)
        antenna_report = work / "reports" / PLATFORM / DESIGN / VARIANT / "drt_antennas.log"
        antennas = antenna_violations(route_text, antenna_report.read_text() if antenna_report.is_file() else None)

        stages = [stage_time(log.read_text(errors="replace"), log.stem) for log in sorted(logs.glob("[0-9]_*.log"))]
        if not stages:
            raise FlowError(f"no stage logs under {logs}")
        listing = stage_listing(stages)
        (work / "stage_times.txt").write_text(listing)

        figures, paths = {}, []
        for corner in CORNERS:
            figures[corner], found = corner_timing(results, corner, pathlib.Path(libraries[corner][0]), work)
            paths += found
        (work / "worst_paths.txt").write_text(worst_listing(paths))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(listing, end="", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: wall {time.monotonic() - started:.0f} s, cpu {used.ru_utime + used.ru_stime:.0f} s, "
          f"cell area {figures[CORNERS[0]]['area']}, run folder {work}", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"derate_pct = {DERATE_PCT}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
