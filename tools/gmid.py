#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py    gm/Id sizing tables from kit device sweeps
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
PREFIX  = "sky130_fd_pr__"

# ---------------------------------------------------------------------------
# Devices and sweep grid
# ---------------------------------------------------------------------------
# Name, polarity and channel lengths (um) of every swept device.
DEVICES = {
    "nfet_01v8_lvt": ( 1, (0.15, 0.25, 0.5)),
    "nfet_01v8":     ( 1, (0.15, 0.3, 0.5, 1.0)),
    "pfet_01v8":     (-1, (0.15, 0.35, 0.5, 1.0)),
}

WIDTH     = 5.0     # um, one finger
END_STRIP = 0.29    # um, end diffusion
VDS       = (0.6, 0.9)
VGS_START = 0.0
VGS_STOP  = 1.8
VGS_STEP  = 0.01
VGS_COUNT = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
PARAMS    = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat")

# ---------------------------------------------------------------------------
# Table columns
# ---------------------------------------------------------------------------
# The pfet rows hold magnitudes (Vsg, Vsd, |Vth|, |Vdsat|). Cgg is the total
# gate capacitance, the intrinsic cgg plus the three overlap terms, because
# the kit's cgg alone leaves out about 40 % of a short device's input load.
COLUMNS = (
    ("device", ""),
    ("l",      "um"),
    ("vds",    "V"),
    ("vgs",    "V"),
    ("id_w",   "uA/um"),
    ("gm_id",  "1/V"),
    ("gm_gds", "1"),
    ("ft",     "GHz"),
    ("cgg_w",  "fF/um"),
    ("vth",    "V"),
    ("vdsat",  "V"),
)
HEADER  = [f"{name}[{unit}]" if unit else name for name, unit in COLUMNS]
FIGURES = [name for name, _ in COLUMNS[3:]]
LOGARITHMIC = {"id_w", "ft"}


class TableError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def read_vectors(path):
    """Read an ngspice wrdata file (single scale, vector names) into arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: no simulator output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated vector name")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: garbled data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise TableError(f"vector {name} missing from simulator output")
    return vectors[name]


def device_path(instance, device):
    return f"@m.{instance}.m{PREFIX}{device}"


def operating_point(vectors, instance, device):
    path = device_path(instance, device)
    return {param: vector(vectors, f"{path}[{param}]") for param in PARAMS}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def gm_over_id(gm, current):
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise TableError("zero drain current, gm/Id undefined")
    return np.abs(gm) / current


def gate_capacitance(point):
    return np.abs(point["cgg"]) + np.abs(point["cgso"]) + np.abs(point["cgdo"]) + np.abs(point["cgbo"])


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise TableError("zero gate capacitance, fT undefined")
    return np.abs(gm) / (2 * math.pi * cgg)


def figures(vgs, point, width):
    """Table figures of one sweep, width in um, point in SI units."""
    gds = np.abs(point["gds"])
    if np.any(gds <= 0):
        raise TableError("zero output conductance, gm/gds undefined")
    cgg = gate_capacitance(point)
    return {
        "vgs":    np.abs(vgs),
        "id_w":   np.abs(point["id"]) / width * 1e6,
        "gm_id":  gm_over_id(point["gm"], point["id"]),
        "gm_gds": np.abs(point["gm"]) / gds,
        "ft":     transit_frequency(point["gm"], cgg) / 1e9,
        "cgg_w":  cgg / width * 1e15,
        "vth":    np.abs(point["vth"]),
        "vdsat":  np.abs(point["vdsat"]),
    }


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
def interpolate(sweep, target):
    """Figures at gm/Id = target on the last falling branch of gm/Id."""
    for name in FIGURES:
        if name not in sweep:
            raise TableError(f"column {name} missing")
    order = np.argsort(sweep["vgs"])
    columns = {name: np.asarray(sweep[name], dtype=float)[order] for name in FIGURES}
    if len(columns["vgs"]) < 2:
        raise TableError("fewer than two rows to interpolate")

    # Short pfets dip and rise again in weak inversion, so a gm/Id value can
    # occur up to three times. Only the falling branch above the last peak,
    # the one a design uses, is searched.
    rises = np.flatnonzero(np.diff(columns["gm_id"]) >= 0)
    start = int(rises[-1]) + 1 if len(rises) else 0
    branch = {name: values[start:] for name, values in columns.items()}
    ratio = branch["gm_id"]
    if len(ratio) < 2:
        raise TableError("gm/Id rises up to the last row")
    if not ratio[-1] <= target <= ratio[0]:
        raise TableError(f"gm/Id {target} outside {ratio[-1]:.2f} to {ratio[0]:.2f}")

    rising = ratio[::-1]
    result = {}
    for name, values in branch.items():
        values = values[::-1]
        if name in LOGARITHMIC:
            result[name] = float(np.exp(np.interp(target, rising, np.log(values))))
        else:
            result[name] = float(np.interp(target, rising, values))
    return result


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------
def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)


def read_table(path):
    """Sweeps of a table file keyed by (device, l, vds)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: no table, run tools/gmid.py first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise TableError(f"{path}: empty table")
    if lines[0] != HEADER:
        raise TableError(f"{path}: header differs from {','.join(HEADER)}")
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")
    sweeps = {}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(row)} fields, {len(HEADER)} expected")
        try:
            values = [float(value) for value in row[1:]]
        except ValueError:
            raise TableError(f"{path}:{number}: garbled number") from None
        key = (row[0], values[0], values[1])
        sweep = sweeps.setdefault(key, {name: [] for name in FIGURES})
        for name, value in zip(FIGURES, values[2:]):
            sweep[name].append(value)
    return {key: {name: np.array(values) for name, values in sweep.items()} for key, sweep in sweeps.items()}


def lookup(table, device, length, target, vds=None):
    """Interpolated figures at one gm/Id for every matching Vds."""
    keys = sorted(key for key in table
                  if key[0] == device and math.isclose(key[1], length, abs_tol=1e-9)
                  and (vds is None or math.isclose(key[2], vds, abs_tol=1e-9)))
    if not keys:
        raise TableError(f"no sweep of {device} at L = {length} um"
                         + (f", Vds = {vds} V" if vds is not None else ""))
    results = []
    for key in keys:
        try:
            results.append((key, interpolate(table[key], target)))
        except TableError as error:
            raise TableError(f"{key[0]} L = {key[1]} um Vds = {key[2]} V: {error}") from None
    return results


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def instance_name(device, length, vds):
    return f"x_{device}_l{round(length * 1000)}_v{round(vds * 1000)}"


def sweeps():
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            for vds in VDS:
                yield device, polarity, length, vds


def deck(corner, run):
    area      = WIDTH * END_STRIP
    perimeter = 2 * (WIDTH + END_STRIP)
    lines = [
        f"* gm/Id sweep at {corner}",
        f".include {ROOT / 'build/corners' / f'{corner}.spice'}",
        "",
        "vgate gate     0 0",
        "egate gate_neg 0 gate 0 -1",
    ]
    for vds in VDS:
        code = round(vds * 1000)
        lines.append(f"vdrain_n{code} drain_n{code} 0 {vds}")
        lines.append(f"vdrain_p{code} drain_p{code} 0 {-vds}")
    lines.append("")
    for device, polarity, length, vds in sweeps():
        code = round(vds * 1000)
        drain = f"drain_n{code}" if polarity > 0 else f"drain_p{code}"
        gate  = "gate" if polarity > 0 else "gate_neg"
        lines.append(f"{instance_name(device, length, vds)} {drain} {gate} 0 0 {PREFIX}{device} "
                     f"w={WIDTH} l={length} nf=1 ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for device, _, length, vds in sweeps():
        path = device_path(instance_name(device, length, vds), device)
        lines.append("save " + " ".join(f"{path}[{param}]" for param in PARAMS))
    lines.append(f"dc vgate {VGS_START} {VGS_STOP} {VGS_STEP}")
    for device, _, length, vds in sweeps():
        instance = instance_name(device, length, vds)
        path = device_path(instance, device)
        lines.append(f"wrdata {run / (instance + '.txt')} " + " ".join(f"{path}[{param}]" for param in PARAMS))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
FAILURE = re.compile(r"(?im)^\s*(error|.*failed|.*aborted|.*timestep too small"
                     r"|.*could not find a valid modelname)")


def run_ngspice(deck_path):
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice not found") from None
    log = done.stdout + done.stderr
    (deck_path.parent / "ngspice.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise TableError(f"ngspice failed on {deck_path}, see {deck_path.parent / 'ngspice.log'}")


def sweep_corner(corner, out, run):
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("x_*.txt"):
        stale.unlink()
    deck_path = run / f"gmid_{corner}.sp"
    deck_path.write_text(deck(corner, run))
    run_ngspice(deck_path)

    rows = []
    for device, _, length, vds in sweeps():
        instance = instance_name(device, length, vds)
        vectors = read_vectors(run / f"{instance}.txt")
        point = operating_point(vectors, instance, device)
        vgs = vector(vectors, "v-sweep")
        if len(vgs) != VGS_COUNT:
            raise TableError(f"{instance}: {len(vgs)} sweep points, {VGS_COUNT} expected")
        table = figures(vgs, point, WIDTH)
        for index in range(len(table["vgs"])):
            rows.append([device, length, vds] + [f"{table[name][index]:.6g}" for name in FIGURES])
    write_table(out / f"gmid_{corner}.csv", rows)
    return len(rows)


def show(results):
    names  = ["device", "l[um]", "vds[V]", "gm_id[1/V]", "id_w[uA/um]", "ft[GHz]", "cgg_w[fF/um]",
              "vgs[V]", "vdsat[V]", "vth[V]", "gm_gds[1]"]
    fields = ["gm_id", "id_w", "ft", "cgg_w", "vgs", "vdsat", "vth", "gm_gds"]
    rows = [[device, f"{length:g}", f"{vds:g}"] + [f"{row[name]:.4g}" for name in fields]
            for (device, length, vds), row in results]
    widths = [max(len(name), *(len(row[index]) for row in rows)) for index, name in enumerate(names)]
    for row in [names] + rows:
        print("  ".join(value.rjust(width) for value, width in zip(row, widths)))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    if argv[:1] == ["lookup"]:
        parser = argparse.ArgumentParser(prog="gmid.py lookup")
        parser.add_argument("--device", required=True, choices=sorted(DEVICES))
        parser.add_argument("--l", type=float, required=True)
        parser.add_argument("--gmid", type=float, required=True)
        parser.add_argument("--corner", default="tt", choices=CORNERS)
        parser.add_argument("--vds", type=float)
        parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/tables")
        args = parser.parse_args(argv[1:])
        table = read_table(args.out / f"gmid_{args.corner}.csv")
        results = lookup(table, args.device, args.l, args.gmid, args.vds)
        print(f"{args.corner}, W = {WIDTH:g} um, nf = 1")
        show(results)
        return

    parser = argparse.ArgumentParser(prog="gmid.py")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/tables")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/run/gmid")
    args = parser.parse_args(argv)
    for corner in args.corner:
        count = sweep_corner(corner, args.out, args.run / corner)
        print(f"{args.out / f'gmid_{corner}.csv'}: {count} rows")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"gmid.py: {error}")
