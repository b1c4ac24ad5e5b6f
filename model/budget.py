# ---------------------------------------------------------------------------
# budget.py    eye, bathtub and voltage and timing budgets
# ---------------------------------------------------------------------------
"""Eye figures of the worst-case superposition and the budgets built on them.

The sampler decides one above its threshold, the signed offset, and needs the
input at least half its sensitivity away from it. At a sampling time t with
worst one top and worst zero bottom, the margin is

    margin(t) = min(top - threshold, threshold - bottom) - sensitivity / 2

The eye height is twice the largest margin, which is the opening top - bottom
less twice the threshold's distance from the eye's middle and less the
sensitivity. A symmetric eye thus loses exactly 2 |offset|. The eye width is
the run of sampling times with a positive margin around the best one. Every
sampler offset is tried, each with the idle offset of either sign added, and
each figure reports its worst threshold.

The bit-error rate is an estimate. It assumes Gaussian noise at the input and
Gaussian random jitter of the sampling time, both stated, and charges every
decision with the worst-case pattern, half of them ones and half zeros.
"""

import math

import numpy

from model import superposition
from model.inputs import ModelError

TARGET        = 1e-15
JITTER_REACH  = 10.0       # kernel half-width in sigma; the tail beyond is below 1e-23
PHASES_PER_UI = 500


# ---------------------------------------------------------------------------
# Gaussian tail
# ---------------------------------------------------------------------------
def tail(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * numpy.vectorize(math.erfc, otypes=[float])(numpy.asarray(x, dtype=float) / math.sqrt(2))


def q_of(rate):
    """Q at which the Gaussian tail equals rate, by 200 bisections."""
    if not 0 < rate < 0.5:
        raise ModelError(f"bit-error rate {rate} lies outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if tail(middle) > rate else (low, middle)
    return (low + high) / 2


def gaussian_masses(sigma, step):
    """Probability of each time bin of width step around k * step."""
    if sigma == 0:
        return numpy.ones(1)
    reach = int(numpy.ceil(JITTER_REACH * sigma / step))
    lower = (numpy.arange(-reach, reach + 1) - 0.5) * step / sigma
    upper = lower + step / sigma

    # both bin edges on the same side use the small tails, so 1e-15 keeps its digits
    masses = numpy.where(lower >= 0, tail(lower) - tail(upper),
                         numpy.where(upper <= 0, tail(-upper) - tail(-lower), 1 - tail(-lower) - tail(upper)))
    return masses


# ---------------------------------------------------------------------------
# Thresholds and runs
# ---------------------------------------------------------------------------
def thresholds(inputs, idle_offset_mv):
    """Sampler thresholds (V) with their offset and idle offset (mV), each offset moved either way."""
    if not (math.isfinite(idle_offset_mv) and idle_offset_mv >= 0):
        raise ModelError("the idle offset must be a finite magnitude")
    moves = (idle_offset_mv, -idle_offset_mv) if idle_offset_mv else (0.0,)
    found = {1e-3 * (offset + move): (offset, move) for offset in inputs.offset_mv for move in moves}
    return [(threshold, *found[threshold]) for threshold in sorted(found)]


def open_run(times, margin, at):
    """Edges (s) of the run of positive margin around index at, or None."""
    if margin[at] <= 0:
        return None
    closed = numpy.nonzero(margin <= 0)[0]
    before, after = closed[closed < at], closed[closed > at]
    if before.size == 0 or after.size == 0:
        raise ModelError("the eye reaches the end of the phases searched")
    left, right = before[-1], after[0]
    fraction = margin[left] / (margin[left] - margin[left + 1])
    start = times[left] + fraction * (times[left + 1] - times[left])
    fraction = margin[right - 1] / (margin[right - 1] - margin[right])
    stop = times[right - 1] + fraction * (times[right] - times[right - 1])
    return start, stop


def low_run(times, rate, target):
    """Edges (s) of the run with rate at or below target around its lowest rate, or None."""
    logarithm = numpy.log10(numpy.maximum(rate, 1e-300))
    return open_run(times, numpy.log10(target) - logarithm, int(numpy.argmin(rate)))


# ---------------------------------------------------------------------------
# Eye of the worst-case superposition
# ---------------------------------------------------------------------------
def phase_grid(inputs, victim, jitter_ps=0.0):
    """Sampling times around the pulse peak, wide enough for the jitter kernel."""
    resolution = min(inputs.step, inputs.ui / PHASES_PER_UI)
    if jitter_ps > 0:
        resolution = min(resolution, 0.1e-12 * jitter_ps)
    reach = 1.5 * inputs.ui + JITTER_REACH * jitter_ps * 1e-12
    peak = superposition.pulse_peak(victim, inputs.ui)
    count = int(numpy.ceil(reach / resolution))
    return peak + numpy.arange(-count, count + 1) * resolution, resolution


def eye(inputs, idle_offset_mv=0.0, jitter_ps=0.0):
    """Worst-case eye at the sampler: height (V) and width (UI) at the worst threshold.

    Each threshold's entry holds its margin, best time, height, width and the
    middle of its opening. The jitter sets the span and step of the times searched.
    """
    victim, neighbours = superposition.responses(inputs)
    times, resolution = phase_grid(inputs, victim, jitter_ps)
    worst = superposition.worst_case(inputs, times, victim, neighbours)
    half = 0.5e-3 * inputs.sensitivity_mv

    levels = []
    for threshold, offset, idle in thresholds(inputs, idle_offset_mv):
        margin = numpy.minimum(worst["top"] - threshold, threshold - worst["bottom"]) - half
        best = int(numpy.argmax(margin))
        edges = open_run(times, margin, best)
        levels.append({"threshold": threshold, "offset_mv": offset, "idle_mv": idle, "margin": margin,
                       "best": best, "time": float(times[best]), "height": float(2 * margin[best]),
                       "width": 0.0 if edges is None else float((edges[1] - edges[0]) / inputs.ui),
                       "centre": float(times[best] if edges is None else (edges[0] + edges[1]) / 2)})
    lowest = min(levels, key=lambda level: level["height"])
    narrowest = min(levels, key=lambda level: level["width"])
    return {"height": lowest["height"], "width": narrowest["width"], "lowest": lowest, "narrowest": narrowest,
            "levels": levels, "times": times, "resolution": resolution, "worst": worst,
            "swing": victim.swing, "neighbours": list(neighbours)}


# ---------------------------------------------------------------------------
# Bathtub
# ---------------------------------------------------------------------------
def bathtub(inputs, found, noise_mv, jitter_ps, target=TARGET):
    """Estimated bit-error rate against sampling time, for each threshold of an eye.

    found is the result of eye() with the same jitter. Returns the threshold
    whose run below target is narrowest, with its times (s), rates and run.
    """
    if not (noise_mv >= 0 and jitter_ps >= 0 and math.isfinite(noise_mv) and math.isfinite(jitter_ps)):
        raise ModelError("noise and jitter must be finite and not negative")
    worst, times, resolution = found["worst"], found["times"], found["resolution"]
    half = 0.5e-3 * inputs.sensitivity_mv
    masses = gaussian_masses(1e-12 * jitter_ps, resolution)
    reach = masses.size // 2
    if 2 * reach >= times.size:
        raise ModelError("the phases searched are narrower than the jitter kernel")

    curves = []
    for level in found["levels"]:
        threshold = level["threshold"]
        one = worst["top"] - threshold - half
        zero = threshold - half - worst["bottom"]
        if noise_mv > 0:
            error = 0.5 * tail(one / (1e-3 * noise_mv)) + 0.5 * tail(zero / (1e-3 * noise_mv))
        else:
            error = 0.5 * numpy.where(one > 0, 0.0, numpy.where(one < 0, 1.0, 0.5)) \
                  + 0.5 * numpy.where(zero > 0, 0.0, numpy.where(zero < 0, 1.0, 0.5))
        rate = numpy.convolve(error, masses, mode="valid")
        kept = times[reach:times.size - reach]
        edges = low_run(kept, rate, target)
        width = 0.0 if edges is None else (edges[1] - edges[0]) / inputs.ui
        curves.append({"threshold": threshold, "times": kept, "rate": rate, "edges": edges, "width": width})
    return min(curves, key=lambda curve: curve["width"])


# ---------------------------------------------------------------------------
# Sampling phase of each deskew code
# ---------------------------------------------------------------------------
def wrap(value, period):
    return (value + period / 2) % period - period / 2


def code_distances(inputs, centre):
    """Signed distance (s) of each code's sampling time from the eye centre, folded into one UI."""
    sampling = inputs.skew + inputs.deskew - inputs.deskew[0]
    return wrap(sampling - centre, inputs.ui)


def code_margins(inputs, idle_offset_mv=0.0):
    """Worst-case margin (V) of each code at the worst threshold, negative where it errs."""
    found = eye(inputs, idle_offset_mv)
    level = found["lowest"]
    sampling = level["centre"] + code_distances(inputs, level["centre"])
    return numpy.interp(sampling, found["times"], level["margin"])


# ---------------------------------------------------------------------------
# Voltage and timing budgets
# ---------------------------------------------------------------------------
def budgets(inputs, noise_mv, jitter_ps, idle_offset_mv=0.0, allowances=None, target=TARGET):
    """Voltage and timing budgets with the figures of the model's own rows.

    noise_mv and jitter_ps are the stated Gaussian noise and random jitter
    (rms). idle_offset_mv is the offset left by calibration in idle, taken with
    either sign. allowances maps a timing item that the model does not compute
    (duty-cycle errors, aperture) to its stated size in UI.
    """
    allowances = dict(allowances or {})
    for name, value in allowances.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"allowance {name} must be a finite size in UI")
    q = q_of(target)
    found = eye(inputs, idle_offset_mv, jitter_ps)
    tub = bathtub(inputs, found, noise_mv, jitter_ps, target)
    ui = inputs.ui

    # voltage items at the lowest threshold's best time
    level = found["lowest"]
    worst, best = found["worst"], level["best"]
    own = worst["victim_top"][best] - worst["victim_bottom"][best]
    smooth = worst["smooth_top"][best] - worst["smooth_bottom"][best]
    crosstalk = sum(high[best] - low[best] for low, high in worst["crosstalk"].values())
    opening = worst["top"][best] - worst["bottom"][best]
    middle = (worst["top"][best] + worst["bottom"][best]) / 2
    height = level["height"]
    voltage = [
        ("Settled swing at the sampler input", 1e3 * found["swing"], "mVppd"),
        ("Intersymbol interference, worst-case superposition", 1e3 * (found["swing"] - smooth), "mVppd"),
        ("Select ripple at the clock crossings, worst case", 1e3 * (smooth - own), "mVppd"),
        ("Crosstalk of the neighbours, worst-case superposition", 1e3 * crosstalk, "mVppd"),
        ("Opening after interference, ripple and crosstalk", 1e3 * opening, "mVppd"),
        (f"Threshold {1e3 * level['threshold']:+.1f} mV (offset {level['offset_mv']:+.1f}, idle offset"
         f" {level['idle_mv']:+.1f}) against the eye middle {1e3 * middle:+.1f} mV",
         2e3 * abs(level["threshold"] - middle), "mVppd"),
        ("Sampler sensitivity", inputs.sensitivity_mv, "mVppd"),
        ("Eye height at the sampler, worst case", 1e3 * height, "mVppd"),
        (f"Noise at {target:.0e}, 2 x {q:.2f} x {noise_mv:g} mV rms", 2 * q * noise_mv, "mVppd"),
        (f"Vertical margin at {target:.0e} (estimate)", 1e3 * height - 2 * q * noise_mv, "mVppd"),
    ]

    # timing items
    centre = found["narrowest"]["centre"]
    distance = numpy.abs(code_distances(inputs, centre))
    nearest = int(numpy.argmin(distance))
    step = float(numpy.max(numpy.abs(numpy.diff(inputs.deskew))))
    quantisation = max(step, 2 * distance[nearest]) / ui
    margin = tub["width"] - quantisation - sum(allowances.values())
    timing = [
        ("Eye width at the sampler threshold, worst case", found["width"], "UI"),
        (f"Noise {noise_mv:g} mV rms and jitter {jitter_ps:g} ps rms at {target:.0e}",
         found["width"] - tub["width"], "UI"),
        (f"Eye width at {target:.0e} (estimate)", tub["width"], "UI"),
        (f"Deskew quantisation, largest step {1e12 * step:.1f} ps, code {nearest}"
         f" at {1e12 * distance[nearest]:.1f} ps from the centre", quantisation, "UI"),
    ]
    timing += [(f"{name} (stated)", value, "UI") for name, value in allowances.items()]
    timing.append((f"Timing margin at {target:.0e} (estimate)", margin, "UI"))

    return {
        "figures": {"eye_height_mv": 1e3 * height, "eye_width_ui": found["width"],
                    "timing_margin_ui": float(margin), "vertical_margin_mv": 1e3 * height - 2 * q * noise_mv},
        "voltage": voltage,
        "timing": timing,
        "assumed": {"noise_mv": noise_mv, "jitter_ps": jitter_ps, "idle_offset_mv": idle_offset_mv,
                    "target": target, "q": q},
        "eye": found,
        "bathtub": tub,
        "code": nearest,
        "ui": ui,
        "deskew_range_ps": 1e12 * float(numpy.ptp(inputs.deskew)),
    }


def budget_text(result, corner=""):
    """Both budgets as aligned tables."""
    assumed = result["assumed"]
    lines = [f"Peak-distortion model{', corner ' + corner if corner else ''}: worst-case superposition of"
             f" rising and falling edge responses. Rates are estimates with Gaussian noise of"
             f" {assumed['noise_mv']:g} mV rms and random jitter of {assumed['jitter_ps']:g} ps rms.", ""]
    for title, rows in (("Voltage budget", result["voltage"]), ("Timing budget", result["timing"])):
        width = max(len(item) for item, _, _ in rows)
        lines.append(title)
        lines += [f"  {item:<{width}}  {value:9.3f} {unit}" for item, value, unit in rows]
        lines.append("")
    return "\n".join(lines)


def plot_bathtub(result, path, title):
    """Estimated bit-error rate against sampling phase, labelled with its assumptions."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    tub, assumed = result["bathtub"], result["assumed"]
    phase = tub["times"] - result["eye"]["narrowest"]["centre"]
    figure_, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(phase * 1e12, numpy.maximum(tub["rate"], 1e-40), color="tab:blue")
    axes.axhline(assumed["target"], color="tab:red", linewidth=0.8)
    axes.set_ylim(1e-40, 1)
    axes.set_xlim(-0.75e12 * result["ui"], 0.75e12 * result["ui"])
    axes.set_xlabel("sampling time from the eye centre (ps)")
    axes.set_ylabel("estimated bit-error rate")
    axes.set_title(f"{title}\nestimate: {assumed['noise_mv']:g} mV rms noise, {assumed['jitter_ps']:g} ps rms"
                   f" jitter, width {tub['width']:.3f} UI at {assumed['target']:.0e}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)
