#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loss.py    route loss and crosstalk plot for the documentation
# ---------------------------------------------------------------------------
"""Usage: channel/plot_loss.py [--run FOLDER] [--output doc/channel_loss.png]"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import bench, fit_ladder, ladder, measure  # noqa: E402

LIMIT = 8e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("/tmp/channel_plot"))
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/channel_loss.png")
    args = parser.parse_args()

    figure, loss_axis = plt.subplots(figsize=(6, 4), dpi=100)
    crosstalk_axis = loss_axis.twinx()

    # ngspice runs
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        frequency, s21 = bench.sdd21(name, args.run / name)
        keep = frequency <= LIMIT
        loss_axis.plot(frequency[keep] / 1e9, -measure.decibels(s21[keep]), color=colour,
                       label=f"{name} route, SDD21")
        spec = fit_ladder.ROUTES[name]
        r_dc = ladder.target_dc_resistance(spec["length_mm"], spec["loss_db"])
        target = ladder.target_s21(frequency[keep], spec["length_mm"], r_dc)
        loss_axis.plot(frequency[keep] / 1e9, -measure.decibels(target), color=colour, linestyle=":",
                       label=f"{name} route, target line")
    for drive, style in (("a_", "-"), ("b_", "--")):
        frequency, s21 = bench.sdd21("long", args.run / f"fext_{drive}", drive=drive)
        keep = frequency <= LIMIT
        crosstalk_axis.plot(frequency[keep] / 1e9, measure.decibels(s21[keep]), color="tab:green",
                            linestyle=style, label=f"long route, FEXT from {drive[0]}")

    # axes
    loss_axis.set_xlim(0, LIMIT / 1e9)
    loss_axis.set_ylim(0, 8)
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("differential insertion loss (dB)")
    crosstalk_axis.set_ylim(-50, -10)
    crosstalk_axis.set_ylabel("far-end crosstalk (dB)", color="tab:green")
    loss_axis.axvline(2, color="grey", linewidth=0.5)
    loss_axis.grid(True, linewidth=0.3)
    lines = loss_axis.get_lines()[:4] + crosstalk_axis.get_lines()
    loss_axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, "ngspice AC, 50 ohm per side, no pads", fontsize=6, color="grey")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, metadata={"Software": None})
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
