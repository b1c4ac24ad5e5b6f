#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_training.py    training trace of one wire as a PNG
# ---------------------------------------------------------------------------
"""Trains the logic on the PHY model and plots one wire's trace.

Without a phy file the logic bench's normal case is used, its eyes turned
into error maps. A phy file holds the dict that bench/training.py takes.
"""

import argparse
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import training  # noqa: E402
from prbs import BenchError  # noqa: E402

UI_PS = 250.0

# ---------------------------------------------------------------------------
# Normal case of the logic bench, 8 mA
# ---------------------------------------------------------------------------
OFFSETS_MV = [12.4, -7.9, -18.6, 3.1, 25.8, -21.3, 4.7, 16.2,
              -23.3, -0.6, 9.9, -14.8, -5.2, 20.5, 0.3, -11.7]
IDLE_MV    = [3.1, -5.4, 6.8, -1.2, 2.5, -6.9, 0.8, -3.7]
SKEW_PS    = [-212.0, -35.0, -160.0, -98.0, -241.0, -7.0, -130.0, -64.0]
DUTY_PS    = [0.0, 6.0, -4.0, 10.0, -8.0, 0.0, 5.0, -10.0]
STEP_PS    = 8.0
EYE_PS     = 0.65 * UI_PS
NORMAL     = "normal case of the logic bench (seed 101, 8 mA, 0.65 UI eyes as error maps)"


def wrap_ps(time_ps):
    return time_ps - UI_PS * math.floor((time_ps + UI_PS / 2.0) / UI_PS)


def normal_phy():
    """Phy dict of the normal case, a code erring where its sampler is outside the eye."""
    maps = []
    for wire in range(training.WIRES):
        for sampler in range(2):
            maps.append(sum(1 << code for code in range(64)
                            if abs(wrap_ps(SKEW_PS[wire] + code * STEP_PS + sampler * DUTY_PS[wire])) >= EYE_PS / 2))
    return {"error_maps": maps, "offset_mv": list(OFFSETS_MV), "idle_mv": list(IDLE_MV), "full_scale_mv": 104.0,
            "sensitivity_mv": 10.0, "noise_mv": 1.0, "crosstalk_mv": 8.0, "mode": 1, "seed": 101}


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def signed(trim):
    """Trim code as a signed count of LSBs, positive when the threshold rises."""
    return (trim & 0x3F) if trim & 0x40 else -(trim & 0x3F)


def plot(result, wire, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    events = result["trace"]
    codes, sweep = events["codes"][wire], events["sweep"][wire]
    clocks = result["word_clocks"]
    starts = {event["phase"]: event["clock"] for event in events["phases"]}
    figure_, (first, second, errors) = pyplot.subplots(1, 3, figsize=(11, 4), dpi=90,
                                                       gridspec_kw={"width_ratios": [1, 1, 2.2]})

    # Trim search, both passes on one scale
    times = [code["clock"] for code in codes] + [clocks]
    passes = ((first, starts.get(1, 0), starts.get(2, clocks), "first offset pass"),
              (second, starts.get(3, clocks), clocks, "second offset pass"))
    reach = 8 + max([32] + [abs(signed(code[sampler])) for code in codes for sampler in ("even", "odd")])
    for axes, begin, end, name in passes:
        for sampler, colour in (("even", "tab:blue"), ("odd", "tab:orange")):
            values = [signed(code[sampler]) for code in codes]
            final = codes[-1][sampler]
            state = "flagged at" if f"wire {wire} {sampler} offset" in result["flags"] else "final"
            axes.step(times, values + values[-1:], where="post", color=colour,
                      label=f"{sampler}, {state} {final:#04x} ({signed(final):+d} LSB)")
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.set_xlim(begin, max(end, begin + 1))
        axes.set_ylim(-reach, reach)
        axes.set_title(name, fontsize=9)
        axes.set_xlabel("word clock")
        axes.grid(alpha=0.3)
    first.set_ylabel("trim code, sign x magnitude (LSB)")
    second.tick_params(labelleft=False)
    second.legend(fontsize=7, loc="lower right")

    # Deskew sweep
    steps = [entry["code"] for entry in sweep]
    for sampler, colour, shift in (("even", "tab:blue", -0.2), ("odd", "tab:orange", 0.2)):
        errors.bar([code + shift for code in steps], [entry[f"errors_{sampler}"] for entry in sweep],
                   width=0.4, color=colour, label=f"{sampler} errors")
    top = max([entry["errors_even"] for entry in sweep] + [entry["errors_odd"] for entry in sweep] + [1])
    unlocked = [entry["code"] for entry in sweep if not entry["locked"]]
    if unlocked:
        errors.plot(unlocked, [1.05 * top] * len(unlocked), "x", color="tab:red", markersize=4,
                    label="checker not locked")
    run = training.error_free_run(sweep)
    if run:
        errors.axvspan(run[0] - 0.5, run[1] + 0.5, color="tab:green", alpha=0.15,
                       label=f"longest bounded error-free run, codes {run[0]} to {run[1]}")
    flagged = f"wire {wire} deskew" in result["flags"]
    chosen = result["codes"][wire]
    errors.axvline(chosen, color="tab:green", linewidth=1.2, linestyle="--" if flagged else "-",
                   label=f"{'flagged, left at' if flagged else 'chosen'} code {chosen}")
    errors.set_xlim(-1, 64)
    errors.set_ylim(0, 1.7 * top)
    errors.set_title(f"deskew sweep, word clocks {starts.get(2, 0)} to {starts.get(3, clocks)}", fontsize=9)
    errors.set_xlabel("deskew code")
    errors.set_ylabel("errors counted per code")
    errors.legend(fontsize=7, loc="upper right", ncol=2)
    errors.grid(alpha=0.3, axis="y")

    figure_.suptitle(f"Training trace of wire {wire}, {clocks} word clocks in all", fontsize=10)
    figure_.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="0.3")
    figure_.tight_layout(rect=(0, 0.07, 1, 1))
    figure_.savefig(path)
    pyplot.close(figure_)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("phy", nargs="?", type=pathlib.Path, help="phy dict as JSON, default the normal case")
    parser.add_argument("--wire", type=int, default=0)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "training_trace.png")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "training_trace")
    parser.add_argument("--source", help="where the phy figures come from, for the caption")
    arguments = parser.parse_args()
    if not 0 <= arguments.wire < training.WIRES:
        parser.error(f"wire is 0 to {training.WIRES - 1}")

    if arguments.phy:
        phy, source = json.loads(arguments.phy.read_text()), f"phy file {arguments.phy.name}"
    else:
        phy, source = normal_phy(), NORMAL
    source = arguments.source or source
    result = training.train(phy, arguments.folder, trace=True)
    (arguments.folder / "phy.json").write_text(json.dumps(phy, indent=1) + "\n")
    (arguments.folder / "result.json").write_text(json.dumps(result) + "\n")

    caption = (f"Run: tools/plot_training.py, RTL of the logic in Icarus on the behavioural PHY model "
               f"(bench/rtl/phy_model.sv) in error-map mode,\n{source}. Model figures, not transistors.")
    plot(result, arguments.wire, arguments.out, caption)
    print(f"word_clocks = {result['word_clocks']}")
    print(f"wires_trained = {result['wires_trained']}")
    print(f"plot = {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"plot_training failed: {error}", file=sys.stderr)
        sys.exit(1)
