#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset.py    Icarus reset test of foyer_logic
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

from logic import LOGIC
from prbs import BenchError, build, figures, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCH   = ["bench/rtl/reset_bench.sv"]
TOP     = "reset_bench"
FIGURES = ["unknown_outputs", "outputs_checked"]


def read(text):
    """Figures of a run that reached its end, training included."""
    found = figures(text, FIGURES + ["samples", "training_ended"])
    if found["training_ended"] != 1:
        raise BenchError("the training on held inputs did not end")
    if found["samples"] <= 0 or found["outputs_checked"] <= 0:
        raise BenchError(f"{found['samples']} samples of {found['outputs_checked']} output bits")
    return {name: found[name] for name in FIGURES}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    image, warnings = build(folder, TOP, LOGIC + BENCH)
    if warnings:
        print(warnings, file=sys.stderr, end="")
    output = simulate(image)
    (folder / f"{TOP}.log").write_text(output)
    for name, value in read(output).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset failed: {error}", file=sys.stderr)
        sys.exit(1)
