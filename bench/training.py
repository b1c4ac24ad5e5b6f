#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# training.py    RTL training closed around the PHY model's error maps
# ---------------------------------------------------------------------------
import json
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic import BENCH, LOGIC, TOP, WIRES  # noqa: E402
from prbs import BenchError, build, simulate  # noqa: E402

SAMPLERS = 2 * WIRES
REQUIRED = ("error_maps", "offset_mv", "full_scale_mv", "sensitivity_mv", "noise_mv", "seed")
OPTIONAL = ("crosstalk_mv", "idle_mv", "mode")

CLOCKS_LINE   = re.compile(r"train clocks (\d+)")
TIMEOUTS_LINE = re.compile(r"train timeouts ([01]{4})")
WIRE_LINE     = re.compile(r"train wire (\d+) code (\d+) even (\d+) odd (\d+) trained ([01]) "
                           r"deskew_flag ([01]) even_flag ([01]) odd_flag ([01]) align_flag ([01])")

# Status bits 5:2, printed with the alignment first
TIMEOUTS = ("alignment time-out", "second offset pass time-out", "deskew time-out", "first offset pass time-out")

# Trace lines of +trace, phase 6 being the end
PHASE_LINE = re.compile(r"trace clock (\d+) phase ([0-6])")
DONE_PHASE = 6
CODE_LINE  = re.compile(r"trace clock (\d+) wire (\d+) even (\d+) odd (\d+) deskew (\d+)")
SWEEP_LINE = re.compile(r"trace clock (\d+) wire (\d+) sweep (\d+) locked ([01]) bits (\d+) "
                        r"errors_even (\d+) errors_odd (\d+)")

# Reset value of the MIN_BITS register, which the training mode keeps
MIN_BITS = 512


# ---------------------------------------------------------------------------
# Figures to plusargs
# ---------------------------------------------------------------------------
def number(name, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number: {value!r}")
    if low is not None and value < low:
        raise BenchError(f"{name} is {value}, below {low}")
    return f"{float(value):.9f}"


def numbers(name, values, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise BenchError(f"{name} needs {count} values, got {values!r}")
    return [number(f"{name}[{index}]", value) for index, value in enumerate(values)]


def plusargs(phy):
    """Arguments of the bench's training mode from a phy dict."""
    if not isinstance(phy, dict):
        raise BenchError(f"phy is not a dict: {phy!r}")
    missing = [key for key in REQUIRED if key not in phy]
    unknown = [key for key in phy if key not in REQUIRED + OPTIONAL]
    if missing or unknown:
        raise BenchError(f"phy keys missing: {missing}, unknown: {unknown}")

    maps = phy["error_maps"]
    if not isinstance(maps, (list, tuple)) or len(maps) != SAMPLERS:
        raise BenchError(f"error_maps needs {SAMPLERS} maps, got {maps!r}")
    for index, value in enumerate(maps):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << 64:
            raise BenchError(f"error map {index} is not a 64-bit integer: {value!r}")
    seed = phy["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 1 << 31:
        raise BenchError(f"seed is not an integer from 0 to 2^31 - 1: {seed!r}")
    mode = phy.get("mode", 1)
    if mode not in (0, 1) or isinstance(mode, bool):
        raise BenchError(f"mode is 0 (4 mA) or 1 (8 mA), not {mode!r}")

    arguments = ["+train", f"+seed={seed}", f"+mode={mode}",
                 f"+full_scale_mv={number('full_scale_mv', phy['full_scale_mv'])}",
                 f"+sensitivity_mv={number('sensitivity_mv', phy['sensitivity_mv'], 0)}",
                 f"+noise_mv={number('noise_mv', phy['noise_mv'], 0)}",
                 f"+crosstalk_mv={number('crosstalk_mv', phy.get('crosstalk_mv', 0.0), 0)}"]
    if not float(phy["full_scale_mv"]) > 0:
        raise BenchError(f"full_scale_mv is {phy['full_scale_mv']}, not positive")
    for sampler, (value, offset) in enumerate(zip(maps, numbers("offset_mv", phy["offset_mv"], SAMPLERS))):
        arguments += [f"+error_map{sampler}={value:016x}", f"+offset_mv{sampler}={offset}"]
    for wire, idle in enumerate(numbers("idle_mv", phy.get("idle_mv", [0.0] * WIRES), WIRES)):
        arguments.append(f"+idle_mv{wire}={idle}")
    return arguments


# ---------------------------------------------------------------------------
# Reading the result
# ---------------------------------------------------------------------------
def one(pattern, lines, what):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {what} lines, expected one")
    return found[0]


def read(text):
    """Result dict from the train lines of one run."""
    lines = [line.strip() for line in text.splitlines()]
    if "train end" not in lines:
        raise BenchError("the training run printed no end line")
    clocks = int(one(CLOCKS_LINE, lines, "train clocks")[1])
    timeouts = one(TIMEOUTS_LINE, lines, "train timeouts")[1]

    wires = {}
    for match in filter(None, map(WIRE_LINE.fullmatch, lines)):
        wire = int(match[1])
        if wire in wires:
            raise BenchError(f"wire {wire} is printed twice")
        wires[wire] = [int(value) for value in match.groups()[1:]]
    if sorted(wires) != list(range(WIRES)):
        raise BenchError(f"train lines for wires {sorted(wires)}, expected 0 to {WIRES - 1}")

    result = {"word_clocks": clocks, "wires_trained": 0, "codes": [], "trims_even": [], "trims_odd": [],
              "flags": [name for name, bit in zip(TIMEOUTS, timeouts) if bit == "1"]}
    for wire in range(WIRES):
        code, even, odd, trained, deskew_flag, even_flag, odd_flag, align_flag = wires[wire]
        if code > 63 or even > 127 or odd > 127:
            raise BenchError(f"wire {wire} codes out of range: {code}, {even}, {odd}")
        if trained != (not (deskew_flag or even_flag or odd_flag or align_flag)):
            raise BenchError(f"wire {wire} trained flag {trained} disagrees with its failure flags")
        result["codes"].append(code)
        result["trims_even"].append(even)
        result["trims_odd"].append(odd)
        result["wires_trained"] += trained
        result["flags"] += [f"wire {wire} {name}" for name, bit in
                            (("even offset", even_flag), ("odd offset", odd_flag), ("deskew", deskew_flag),
                             ("alignment", align_flag)) if bit]
    return result


# ---------------------------------------------------------------------------
# Reading the trace
# ---------------------------------------------------------------------------
def read_trace(text):
    """Word clock events of a traced run: phases, code changes and the deskew sweep.

    Every code change at the PHY is an entry of codes[wire], and every deskew
    code an entry of sweep[wire] with the checker state the sequencer judged:
    lock, bits checked and errors of each sampler.
    """
    events = {"phases": [], "codes": [[] for _ in range(WIRES)], "sweep": [[] for _ in range(WIRES)]}
    last = 0
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("trace "):
            continue
        phase, code, sweep = (pattern.fullmatch(line) for pattern in (PHASE_LINE, CODE_LINE, SWEEP_LINE))
        match = phase or code or sweep
        if not match:
            raise BenchError(f"unreadable trace line: {line!r}")
        clock = int(match[1])
        if clock < last:
            raise BenchError(f"word clock goes back from {last}: {line!r}")
        last = clock
        if phase:
            events["phases"].append({"clock": clock, "phase": int(phase[2])})
            continue
        wire = int(match[2])
        if wire >= WIRES:
            raise BenchError(f"trace line for wire {wire}: {line!r}")

        if code:
            even, odd, deskew = (int(value) for value in code.groups()[2:])
            if even > 127 or odd > 127 or deskew > 63:
                raise BenchError(f"trace codes out of range: {line!r}")
            events["codes"][wire].append({"clock": clock, "even": even, "odd": odd, "deskew": deskew})
        else:
            step, locked, bits, errors_even, errors_odd = (int(value) for value in sweep.groups()[2:])
            if step != len(events["sweep"][wire]):
                raise BenchError(f"deskew code {step} of wire {wire} out of order: {line!r}")
            events["sweep"][wire].append({"clock": clock, "code": step, "locked": bool(locked), "bits": bits,
                                          "errors_even": errors_even, "errors_odd": errors_odd})

    phases = [event["phase"] for event in events["phases"]]
    if not phases or phases[-1] != DONE_PHASE or phases != sorted(phases):
        raise BenchError(f"trace phases {phases} do not run in order to the end")
    if any(not codes for codes in events["codes"]):
        raise BenchError("trace has no codes for some wires")
    lengths = sorted({len(sweep) for sweep in events["sweep"]})
    if len(lengths) != 1 or lengths[0] > 64:
        raise BenchError(f"deskew sweeps of unequal or impossible length: {lengths}")
    return events


def error_free_run(sweep, min_bits=MIN_BITS):
    """First and last code of the longest run the sequencer keeps, or None.

    As in the logic, a code errs when its checker is unlocked, checked fewer
    than min_bits bits or counted an error, a run counts only with an erring
    code on both sides, and a later run must be longer to replace the one kept.
    """
    best, start = None, None
    for entry in sweep:
        good = (entry["locked"] and entry["bits"] >= min_bits
                and entry["errors_even"] == 0 and entry["errors_odd"] == 0)
        if good and start is None:
            start = entry["code"]
        elif not good and start is not None:
            if start > 0 and (best is None or entry["code"] - start > best[1] - best[0] + 1):
                best = (start, entry["code"] - 1)
            start = None
    return best


# ---------------------------------------------------------------------------
# Training
# ---------------------------------------------------------------------------
def train(phy, folder, limit=None, trace=False):
    """Train the logic on the PHY model in its error-map mode and return the codes it found.

    Trim codes are as the samplers take them: magnitude in bits 5:0, sign in
    bit 6. A high sign raises the threshold by magnitude * full_scale_mv / 63,
    so a trained sampler's residual offset is offset_mv - (+1 if sign else -1)
    * magnitude * full_scale_mv / 63. limit lowers the bench's own limit of
    word clocks, and a training that does not end within it raises. trace
    adds the run's events from read_trace() under the key "trace".
    """
    arguments = plusargs(phy)
    if limit is not None:
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise BenchError(f"limit is not a positive integer: {limit!r}")
        arguments.append(f"+watchdog={limit}")
    if trace:
        arguments.append("+trace")
    folder = pathlib.Path(folder).resolve()
    image, _ = build(folder, TOP, LOGIC + BENCH)
    text = simulate(image, arguments)
    (folder / "training.log").write_text(text)
    result = read(text)
    if trace:
        result["trace"] = read_trace(text)
        final = [codes[-1] for codes in result["trace"]["codes"]]
        if [(code["even"], code["odd"], code["deskew"]) for code in final] != list(
                zip(result["trims_even"], result["trims_odd"], result["codes"])):
            raise BenchError("the trace ends on other codes than the result lines")
    return result


def main():
    if len(sys.argv) != 3:
        print("usage: training.py PHY.json FOLDER", file=sys.stderr)
        sys.exit(2)
    result = train(json.loads(pathlib.Path(sys.argv[1]).read_text()), sys.argv[2])
    print(json.dumps(result))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        sys.exit(1)
