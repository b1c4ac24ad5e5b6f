#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# deskew_sweep.py    deskew delay, step and range over 64 codes
# ---------------------------------------------------------------------------
"""Usage: tools/deskew_sweep.py [--corner tt] [--run FOLDER]

Runs bench/blocks/deskew_sweep.sp through tools/sim.py at one corner and
reads the table that the deck writes for each code.
"""

import argparse
import pathlib
import subprocess
import sys

import clockmeas

ROOT   = pathlib.Path(__file__).resolve().parent.parent
DECK   = ROOT / "bench/blocks/deskew_sweep.sp"
CODES  = 64
SETTLE = 5         # periods after the tag before skews and currents are taken
SPAN   = 1e-9      # supply current window at the end of each run, two periods


# ---------------------------------------------------------------------------
# One code
# ---------------------------------------------------------------------------
def code_figures(table):
    """Delays, skews and supply currents of one code's table, in ps and mA.

    Delays are paired through the bench clock's tag, and the skews, duty
    cycle and currents are taken after the tag has passed the line.
    """
    time = table["time"]
    half = clockmeas.average(time, table["v(vdd)"], time[0], time[-1]) / 2
    pad = table["v(padp)"] - table["v(padn)"]
    ck, ckb = table["v(ck)"], table["v(ckb)"]
    outp, outn = table["v(outp)"], table["v(outn)"]

    receiver_even = clockmeas.tagged_delay(time, pad, ck, 0.0, "high", target_level=half)
    receiver_odd = clockmeas.tagged_delay(time, -pad, ckb, 0.0, "low", target_level=half)
    line_even = clockmeas.tagged_delay(time, ck, outp, half, "high")
    line_odd = clockmeas.tagged_delay(time, ckb, outn, half, "low")

    start, cycle = clockmeas.tag(time, outp, half, "high")
    after = time >= start + SETTLE * cycle
    late = {name: values[after] for name, values in table.items()}
    stop = time[-1]
    if stop - SPAN < start + SETTLE * cycle:
        raise ValueError("the run ends too soon after the tag for the supply current")
    return {
        "receiver_ps": receiver_even * 1e12,
        "line_ps": line_even * 1e12,
        "even_ps": (receiver_even + line_even) * 1e12,
        "odd_ps": (receiver_odd + line_odd) * 1e12,
        "phase_ps": clockmeas.phase_error(late["time"], late["v(outp)"], late["v(outn)"], half, 0) * 1e12,
        "skew_ps": clockmeas.skew(late["time"], late["v(outp)"], late["v(outn)"], half, "rise", "fall", 0) * 1e12,
        "duty_ps": clockmeas.duty_error(late["time"], late["v(outp)"], half, 0) * 1e12,
        "line_ma": clockmeas.average(time, table["i(vdsk)"], stop - SPAN, stop) * 1e3,
        "receiver_ma": clockmeas.average(time, table["i(vrcv)"], stop - SPAN, stop) * 1e3,
    }


# ---------------------------------------------------------------------------
# Whole sweep
# ---------------------------------------------------------------------------
def summarise(codes):
    """Sweep figures from the per-code figures, the worse of the even and odd clocks."""
    even = clockmeas.sweep_figures([figures["even_ps"] for figures in codes])
    odd = clockmeas.sweep_figures([figures["odd_ps"] for figures in codes])
    return {
        "step_ps": max(even["step"], odd["step"]),
        "smallest_step_ps": min(even["smallest_step"], odd["smallest_step"]),
        "range_ps": min(even["range"], odd["range"]),
        "monotonic": even["monotonic"] and odd["monotonic"],
        "delay_code0_ps": codes[0]["even_ps"],
        "receiver_ps": codes[0]["receiver_ps"],
        "phase_ps": max((figures["phase_ps"] for figures in codes), key=abs),
        "skew_ps": max((figures["skew_ps"] for figures in codes), key=abs),
        "line_ma_code0": codes[0]["line_ma"],
        "line_ma_code63": codes[-1]["line_ma"],
        "receiver_ma": codes[0]["receiver_ma"],
    }


def analyse(run):
    """Figures of every code and of the sweep from a run folder's tables."""
    codes = []
    for code in range(CODES):
        path = pathlib.Path(run) / f"deskew_code_{code}"
        try:
            codes.append(code_figures(clockmeas.read_table(path)))
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from error
    return codes, summarise(codes)


def report(codes, summary, corner):
    lines = [f"{'code':>4} {'even_ps':>9} {'odd_ps':>9} {'line_ps':>9} {'step_ps':>8} "
             f"{'phase_ps':>9} {'skew_ps':>8} {'line_ma':>8}"]
    for code, figures in enumerate(codes):
        step = figures["even_ps"] - codes[code - 1]["even_ps"] if code else 0.0
        lines.append(f"{code:4d} {figures['even_ps']:9.1f} {figures['odd_ps']:9.1f} {figures['line_ps']:9.1f} "
                     f"{step:8.1f} {figures['phase_ps']:9.1f} {figures['skew_ps']:8.1f} {figures['line_ma']:8.2f}")
    for name, value in summary.items():
        text = str(value).lower() if isinstance(value, bool) else f"{value:.2f}"
        lines.append(f"deskew {corner} {name} {text}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=pathlib.Path)
    args = parser.parse_args()

    run = args.run or ROOT / "build/run" / f"deskew_sweep_{args.corner}"
    for stale in run.glob("deskew_code_*"):
        stale.unlink()
    done = subprocess.run([sys.executable, str(ROOT / "tools/sim.py"), str(DECK), "--corner", args.corner,
                           "--run", str(run)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:] + done.stderr[-4000:])
        sys.exit("deskew_sweep: the simulation failed")
    codes, summary = analyse(run)
    print(report(codes, summary, args.corner))


if __name__ == "__main__":
    main()
