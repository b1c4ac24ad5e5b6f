#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# responses.py    far-end pulse, step and simulation cost of the routes
# ---------------------------------------------------------------------------
"""Usage: channel/responses.py [--run FOLDER] [--skip-cost]"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from channel import bench, measure  # noqa: E402

SWING = 0.4
BIT = 250e-12
EDGE = 30e-12
START = 100e-12
STEP_WIDTH = 5e-9
COST_STOP = 160e-9
COST_SEEDS = (1, 37, 101)
COST_CEILINGS = (1e-12, 5e-12)
COST_EDGE = 40e-12


def step_figures(route, folder, pads):
    time, waveform, _ = bench.pulse(route, folder / "step", STEP_WIDTH, EDGE, START, 3e-9, pads)
    final = waveform[np.searchsorted(time, START + 2.5e-9)]
    delay = measure.crossing(time, waveform, 0.5 * final) - (START + EDGE / 2)
    rise = measure.crossing(time, waveform, 0.9 * final) - measure.crossing(time, waveform, 0.1 * final)
    return SWING * final, delay, rise


def pulse_figures(route, folder, pads, delay):
    """Pulse peak and the cursors at whole bits from the centre of the bit plus the delay."""
    time, waveform, _ = bench.pulse(route, folder / "pulse", BIT, EDGE, START, 3e-9, pads)
    sample = START + EDGE / 2 + BIT / 2 + delay
    cursors = measure.cursors(time, SWING * waveform, sample, BIT)
    return SWING * np.max(waveform), cursors


def crosstalk_figures(folder, pads, delay):
    """Far-end crosstalk of one neighbour's lone bit, its extremes and at the sample."""
    frequency, s21 = bench.sdd21("long", folder / "fext", drive="a_", pads=pads)
    time, waveform = measure.pulse_response(frequency, s21, BIT, EDGE, START)
    sample = START + EDGE / 2 + BIT / 2 + delay
    return SWING * np.max(waveform), SWING * np.min(waveform), SWING * np.interp(sample, time, waveform)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("/tmp/channel_responses"))
    parser.add_argument("--skip-cost", action="store_true")
    args = parser.parse_args()

    print(f"{'route':<7} {'pads':<5} {'final mV':>9} {'delay ps':>9} {'10-90 ps':>9} {'peak mV':>8}"
          f" {'main mV':>8} {'pre mV':>7} {'post1 mV':>9} {'post2 mV':>9}")
    delays = {}
    for route in ("short", "long"):
        for pads in (False, True):
            folder = args.run / f"{route}_{'pads' if pads else 'bare'}"
            final, delay, rise = step_figures(route, folder, pads)
            peak, cursors = pulse_figures(route, folder, pads, delay)
            delays[route, pads] = delay
            print(f"{route:<7} {'yes' if pads else 'no':<5} {1e3 * final:9.1f} {1e12 * delay:9.1f}"
                  f" {1e12 * rise:9.1f} {1e3 * peak:8.1f} {1e3 * cursors[0]:8.1f} {1e3 * cursors[-1]:7.1f}"
                  f" {1e3 * cursors[1]:9.1f} {1e3 * cursors[2]:9.1f}")

    for pads in (False, True):
        high, low, sample = crosstalk_figures(args.run / f"crosstalk_{'pads' if pads else 'bare'}", pads,
                                              delays["long", pads])
        print(f"long route, one neighbour's lone bit, pads {'yes' if pads else 'no'}: far-end crosstalk"
              f" {1e3 * high:+.1f} / {1e3 * low:+.1f} mV, {1e3 * sample:+.1f} mV at the victim's sample")

    if args.skip_cost:
        return
    for ceiling in COST_CEILINGS:
        log = bench.cost(args.run / f"cost_{ceiling:g}", COST_STOP, BIT, COST_EDGE, COST_SEEDS, ceiling)
        figures = {}
        for line in log.splitlines():
            if "=" in line:
                name, value = line.split("=", 1)
                figures[name.strip()] = value.strip()
        print(f"long route, 3 pairs PRBS7, pads, 160 ns, step ceiling {ceiling * 1e12:g} ps:"
              f" {figures['Total analysis time (seconds)']} s CPU,"
              f" {figures['Accepted timepoints']} time points, {figures['Rejected timepoints']} rejected")


if __name__ == "__main__":
    main()
