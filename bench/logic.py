#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    logic benches, one instance and a trained pair
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import sys

from prbs import BenchError, build, figures, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent

LOGIC    = ["rtl/reset_sync.sv", "rtl/prbs7_gen.sv", "rtl/prbs7_chk.sv", "rtl/marker_word.sv", "rtl/align_wire.sv",
            "rtl/sideband.sv", "rtl/regs.sv", "rtl/train.sv", "rtl/foyer_logic.sv"]
LINK     = ["rtl/ser_32to16.sv", "rtl/rx_fifo.sv", "rtl/des_16to32.sv"]
BENCH    = LINK + ["bench/rtl/phy_model.sv", "bench/rtl/logic_bench.sv"]
PAIR     = ["bench/rtl/pair_phy.sv", "bench/rtl/pair_bench.sv"]
TOP      = "logic_bench"
PAIR_TOP = "pair_bench"
FIGURES  = ["training_word_clocks", "wires_trained", "failures", "cases"]
TOTALS   = ["failures", "cases", "checks"]
WIRES    = 8


# ---------------------------------------------------------------------------
# Reading the bench
# ---------------------------------------------------------------------------
def totals(text):
    """Failures, cases and checks of one bench, checked against the case lines printed."""
    found = figures(text, TOTALS)
    described = sum(1 for line in text.splitlines() if line.startswith("case "))
    if described != found["cases"]:
        raise BenchError(f"{found['cases']} cases counted but {described} described")
    if found["cases"] == 0 or found["checks"] == 0:
        raise BenchError("the bench ran no case")
    return found


def read(text):
    """Figures of a whole run of the single-instance bench."""
    found = {**totals(text), **figures(text, ["training_word_clocks", "wires_trained"])}
    if found["training_word_clocks"] <= 0:
        raise BenchError(f"no training time from the normal case: {found['training_word_clocks']}")
    return {name: found[name] for name in FIGURES}


def combine(single, pair):
    """Figures of both benches: failures and cases summed, training from the single bench's normal case."""
    found = read(single)
    paired = totals(pair)
    found["failures"] += paired["failures"]
    found["cases"] += paired["cases"]
    return found


def read_maps(text):
    """Deskew code and flag of every wire from a run on error maps."""
    wires = {}
    for line in text.splitlines():
        match = re.fullmatch(r"map wire (\d+) code (\d+) flagged ([01])", line.strip())
        if not match:
            continue
        wire = int(match[1])
        if wire in wires:
            raise BenchError(f"wire {wire} is printed twice")
        wires[wire] = (int(match[2]), bool(int(match[3])))
    if sorted(wires) != list(range(WIRES)):
        raise BenchError(f"map results for wires {sorted(wires)}, expected 0 to {WIRES - 1}")
    return [wires[wire] for wire in range(WIRES)]


def map_plusargs(even, odd):
    """Plusargs for a run on error maps, one 64-bit map per sampler."""
    if len(even) != WIRES or len(odd) != WIRES:
        raise BenchError(f"maps for {len(even)} and {len(odd)} wires, expected {WIRES}")
    arguments = ["+maps"]
    for wire, (even_map, odd_map) in enumerate(zip(even, odd)):
        for value in (even_map, odd_map):
            if not 0 <= value < 1 << 64:
                raise BenchError(f"map {value:#x} of wire {wire} is not 64 bits")
        arguments += [f"+map_even{wire}={even_map:016x}", f"+map_odd{wire}={odd_map:016x}"]
    return arguments


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    outputs = []
    for top, sources in ((TOP, LOGIC + BENCH), (PAIR_TOP, LOGIC + PAIR)):
        image, warnings = build(folder, top, sources)
        if warnings:
            print(warnings, file=sys.stderr, end="")
        output = simulate(image)
        (folder / f"{top}.log").write_text(output)
        outputs.append(output)
    found = combine(*outputs)
    for output in outputs:
        for line in output.splitlines():
            if re.match(r"(case |result |map |  )", line):
                print(line)
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
