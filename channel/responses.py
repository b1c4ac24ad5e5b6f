#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# responses.py    far-end pulse, step and simulation cost of the routes
# ---------------------------------------------------------------------------
"""Usage: channel/responses.py [--run FOLDER] [--skip-cost]

Prints, from ngspice runs of each route with and without pads, the far-end
response to a lone 250 ps bit and to a step of 400 mV differential launched
into matched ports, the crosstalk pulse of one neighbour of the long route,
and the CPU time of a 160 ns transient of the long route with all three
pairs sending PRBS7.
"""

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


def pulse_figures(route, folder, pads):
    time, waveform, _ = bench.pulse(route, folder / "pulse", BIT, EDGE, START, 3e-9, pads)
    peak_time, values = measure.cursors(time, SWING * waveform, BIT)
    return peak_time - (START + EDGE / 2 + BIT / 2), values


def step_figures(route, folder, pads):
    time, waveform, _ = bench.pulse(route, folder / "step", STEP_WIDTH, EDGE, START, 3e-9, pads)
    final = waveform[np.searchsorted(time, START + 2.5e-9)]
    delay = measure.crossing(time, waveform, 0.5 * final) - (START + EDGE / 2)
    rise = measure.crossing(time, waveform, 0.9 * final) - measure.crossing(time, waveform, 0.1 * final)
    return SWING * final, delay, rise


def crosstalk_figure(folder, pads):
    frequency, s21 = bench.sdd21("long", folder / "fext", drive="a_", pads=pads)
    time, waveform = measure.pulse_response(frequency, s21, BIT, EDGE, START)
    return SWING * np.max(waveform), SWING * np.min(waveform)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("/tmp/channel_responses"))
    parser.add_argument("--skip-cost", action="store_true")
    args = parser.parse_args()

    print(f"{'route':<7} {'pads':<5} {'peak mV':>8} {'pre mV':>7} {'post1 mV':>9} {'post2 mV':>9}"
          f" {'peak ps':>8} {'final mV':>9} {'delay ps':>9} {'10-90 ps':>9}")
    for route in ("short", "long"):
        for pads in (False, True):
            folder = args.run / f"{route}_{'pads' if pads else 'bare'}"
            offset, values = pulse_figures(route, folder, pads)
            final, delay, rise = step_figures(route, folder, pads)
            print(f"{route:<7} {'yes' if pads else 'no':<5} {1e3 * values[0]:8.1f} {1e3 * values[-1]:7.1f}"
                  f" {1e3 * values[1]:9.1f} {1e3 * values[2]:9.1f} {1e12 * offset:8.1f}"
                  f" {1e3 * final:9.1f} {1e12 * delay:9.1f} {1e12 * rise:9.1f}")

    for pads in (False, True):
        high, low = crosstalk_figure(args.run / f"crosstalk_{'pads' if pads else 'bare'}", pads)
        print(f"long route, one neighbour's lone bit, pads {'yes' if pads else 'no'}:"
              f" far-end crosstalk {1e3 * high:+.1f} / {1e3 * low:+.1f} mV")

    if args.skip_cost:
        return
    for ceiling in COST_CEILINGS:
        log = bench.cost(args.run / f"cost_{ceiling:g}", COST_STOP, BIT, EDGE, COST_SEEDS, ceiling)
        figures = {}
        for line in log.splitlines():
            if "=" in line:
                name, value = line.split("=", 1)
                figures[name.strip()] = value.strip()
        print(f"long route, 3 pairs PRBS7, pads, 160 ns, step ceiling {ceiling * 1e12:g} ps:"
              f" {figures['Total analysis time (seconds)']} s CPU,"
              f" {figures['Accepted timepoints']} time points")


if __name__ == "__main__":
    main()
