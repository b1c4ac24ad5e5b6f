#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# prbs.py    PRBS7 word generator bench in Icarus
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

LOGIC   = ["rtl/prbs7_gen.sv", "rtl/prbs7_chk.sv"]
BENCH   = "bench/rtl/prbs_bench.sv"
FIGURES = ["mismatches", "bits", "hold_changes", "checker_locked", "checker_bits",
           "checker_even_errors", "checker_odd_errors"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def build(folder, top, sources, parameters=None):
    """Icarus image of top, compiled into folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    try:
        done = subprocess.run(command + [str(ROOT / source) for source in sources],
                              cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is not installed: {error}") from error
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"{top} does not compile:\n{done.stdout}{done.stderr}")
    return image, done.stderr


def simulate(image, plusargs=()):
    """Standard output of one vvp run."""
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs],
                              cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is not installed: {error}") from error
    if done.returncode != 0:
        raise BenchError(f"{image.name} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(text, names):
    """Integer value of every name, each printed exactly once as `name = N`."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} is not an integer: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing from the simulation output: {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "prbs")
    image, warnings = build(folder, "prbs_bench", LOGIC + [BENCH])
    if warnings:
        print(warnings, file=sys.stderr, end="")
    output = simulate(image)
    (folder / "prbs_bench.log").write_text(output)
    for name, value in figures(output, FIGURES).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"prbs failed: {error}", file=sys.stderr)
        sys.exit(1)
