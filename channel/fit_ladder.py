#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit_ladder.py    fit the route ladders and write their netlists
# ---------------------------------------------------------------------------
"""Usage: channel/fit_ladder.py [--write]

--write rewrites short.spice and long.spice beside this script.
"""

import argparse
import dataclasses
import os
import pathlib
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from channel import ladder  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
FIT_GRID = np.concatenate(([1e7], np.arange(1, 81) * 1e8))
FIT_INDEX = int(np.argmin(abs(FIT_GRID - ladder.FIT_FREQUENCY)))
POINT_WEIGHT = 10.0
ITERATIONS = 60
RESTARTS = 3
COUPLING_K = 0.1

# Neither route has a lossless line, because ngspice's transient operating
# point never advances a T element's history, so the line passed no DC into
# the lane's start. The short ladder carries its whole target L and C. The
# long ladder's share is fitted for the route's group delay at 2 GHz, and its
# end groups are halved so that no coupling capacitor sits on a port. With
# coupling on the port nodes, the lane's transient operating point under KLU
# took 21 times the Newton iterations of the uncoupled ladder.
ROUTES = {
    "short": {"length_mm": 1.5, "loss_db": 1.0, "sections": 2, "fext_db": None, "share": 1.0, "split_ends": False},
    "long":  {"length_mm": 8.0, "loss_db": 3.0, "sections": 4, "fext_db": -30.0, "share": None, "split_ends": True},
}
SHARE_START = 0.9
SHARE_ROUNDS = 6
DELAY_TOLERANCE = 0.05e-12
FIELDS = ["r0", "r1", "l1", "r2", "l2", "rd", "cd"]


# ---------------------------------------------------------------------------
# Levenberg-Marquardt on log values
# ---------------------------------------------------------------------------
def levenberg(residual, start, iterations):
    params = np.array(start, dtype=float)
    error = residual(params)
    cost = error @ error
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(params)))
        for k in range(len(params)):
            shifted = params.copy()
            shifted[k] += 1e-5
            jacobian[:, k] = (residual(shifted) - error) / 1e-5
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e8:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + np.clip(step, -1, 1)
            trial_error = residual(trial)
            if trial_error @ trial_error < cost:
                break
            damping *= 4
        else:
            break
        gain = cost - trial_error @ trial_error
        params, error, cost = trial, trial_error, trial_error @ trial_error
        damping = max(damping / 3, 1e-9)
        if gain < 1e-12 * (1 + cost):
            break
    return params, cost


# ---------------------------------------------------------------------------
# Route construction
# ---------------------------------------------------------------------------
def starting_cell(length_mm, r_dc, sections, share):
    inductance = share * ladder.Z0 * ladder.route_delay(length_mm) / sections
    capacitance = share * ladder.route_delay(length_mm) / ladder.Z0 / sections
    r0 = r_dc / sections
    r1, r2 = 0.5 * r0, 1.5 * r0
    conductance = 2 * np.pi * 6e9 * ladder.route_delay(length_mm) / ladder.Z0 * ladder.LOSS_TANGENT
    rd = sections / conductance
    return ladder.Section(r0=r0, r1=r1, l1=r1 / (2 * np.pi * 1e9), r2=r2, l2=r2 / (2 * np.pi * 6e9),
                          l=inductance, c=capacitance, rd=rd, cd=1 / (2 * np.pi * 5e9 * rd))


def with_values(route, params):
    values = dict(zip(FIELDS, np.exp(params)))
    cell = ladder.Section(**{**route.cell.__dict__, **values})
    return dataclasses.replace(route, cell=cell)


def group_delay(route):
    step = 1e6
    frequency = np.array([ladder.FIT_FREQUENCY - step, ladder.FIT_FREQUENCY + step])
    s21 = ladder.differential_s21(route, frequency)
    return -np.diff(np.unwrap(np.angle(s21)))[0] / (2 * np.pi * 2 * step)


def loss_db(s21):
    return -20 * np.log10(abs(s21))


def fext_db(route, drive):
    return 20 * np.log10(abs(ladder.differential_s21(route, [ladder.FIT_FREQUENCY], drive=drive)[0]))


def fit_line(route, target):
    """Fit the cell of an uncoupled route to the target loss."""

    def residual(params):
        error = loss_db(ladder.differential_s21(with_values(route, params), FIT_GRID)) - target
        return np.append(error, POINT_WEIGHT * error[FIT_INDEX])

    params = np.log([getattr(route.cell, field) for field in FIELDS])
    for _ in range(RESTARTS):
        params, _ = levenberg(residual, params, ITERATIONS)
    return with_values(route, params)


def fit_coupling(route, loss_target, fext_target):
    """Scale the series resistance and set the coupling for loss and crosstalk."""
    base = route.cell

    def apply(params):
        scale, coupling = np.exp(params)
        cell = dataclasses.replace(base, r0=base.r0 * scale, r1=base.r1 * scale, r2=base.r2 * scale)
        return dataclasses.replace(route, cell=cell, coupling_c=coupling)

    def residual(params):
        trial = apply(params)
        loss = loss_db(ladder.differential_s21(trial, [ladder.FIT_FREQUENCY])[0])
        return np.array([loss - loss_target, fext_db(trial, "a_") - fext_target])

    params = np.log([1.0, 0.3 * base.c])
    for _ in range(RESTARTS):
        params, _ = levenberg(residual, params, ITERATIONS)
    return apply(params)


def fit_coupled(route, target, fext_target):
    """Refit the cell and the coupling together on the coupled route."""

    def apply(params):
        return dataclasses.replace(with_values(route, params[:-1]), coupling_c=np.exp(params[-1]))

    def residual(params):
        trial = apply(params)
        error = loss_db(ladder.differential_s21(trial, FIT_GRID)) - target
        crosstalk = fext_db(trial, "a_") - fext_target
        return np.append(error, POINT_WEIGHT * np.array([error[FIT_INDEX], crosstalk]))

    params = np.log([getattr(route.cell, field) for field in FIELDS] + [route.coupling_c])
    for _ in range(RESTARTS):
        params, _ = levenberg(residual, params, ITERATIONS)
    return apply(params)


def fit_share(name, spec, share, r_dc, target):
    """Ladder whose L and C are share times the target line's, fitted for loss and crosstalk."""
    length, sections = spec["length_mm"], spec["sections"]
    route = ladder.Route(name, length, sections, starting_cell(length, r_dc, sections, share), spec["split_ends"])
    route = fit_line(route, target)
    if spec["fext_db"] is not None:
        route.coupling_k = COUPLING_K
        route = fit_coupling(route, spec["loss_db"], spec["fext_db"])
        route = fit_coupled(route, target, spec["fext_db"])
    return route


def fit_route(name, spec):
    """Fitted route, its target R_dc and target loss.

    Where the share is not given, the ladder is refitted with its share scaled
    by the ratio of the route's delay to its group delay until they agree.
    """
    length = spec["length_mm"]
    r_dc = ladder.target_dc_resistance(length, spec["loss_db"])
    target = loss_db(ladder.target_s21(FIT_GRID, length, r_dc))
    if spec["share"] is not None:
        return fit_share(name, spec, spec["share"], r_dc, target), r_dc, target

    share = SHARE_START
    for _ in range(SHARE_ROUNDS):
        route = fit_share(name, spec, share, r_dc, target)
        delay = group_delay(route)
        if abs(delay - ladder.route_delay(length)) < DELAY_TOLERANCE:
            return route, r_dc, target
        share *= ladder.route_delay(length) / delay
    raise RuntimeError(f"{name}: group delay {delay * 1e12:.2f} ps after {SHARE_ROUNDS} rounds")


# ---------------------------------------------------------------------------
# Netlist writer
# ---------------------------------------------------------------------------
def engineering(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1e3:
            return f"{value / scale:.5g}{suffix}"
    return f"{value:.5g}"


def element_line(element):
    kind, name, a, b, value = element
    if kind == "K":
        return f"{'K' + name:<8} {a:<7} {b:<7} {value:g}"
    return f"{kind + name:<8} {a:<7} {b:<7} {engineering(value)}"


def netlist(route, ports, description):
    rule = "* " + "-" * 75
    lines = [rule, f"* {route.name}.spice    {description}", rule,
             f".subckt chan_{route.name} " + " ".join(ports)]
    for title, note, elements in ladder.route_groups(route):
        lines.append("")
        lines += [f"* {title}"] if title else []
        lines += [f"* {text}" for text in note]
        lines += [element_line(element) for element in elements]
    lines += [f".ends chan_{route.name}", ""]
    return "\n".join(lines)


PORTS = {
    "short": ["inp", "inn", "outp", "outn"],
    "long": ["inp", "inn", "outp", "outn", "a_inp", "a_inn", "a_outp", "a_outn",
             "b_inp", "b_inn", "b_outp", "b_outn"],
}
DESCRIPTIONS = {
    "short": "1.5 mm interposer route, 1 dB at 2 GHz",
    "long": "8 mm coupled interposer route, 3 dB at 2 GHz",
}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args()

    for name, spec in ROUTES.items():
        route, r_dc, target = fit_route(name, spec)
        s21 = ladder.differential_s21(route, FIT_GRID)
        error = loss_db(s21) - target
        print(f"{name}: target R_dc {r_dc:.3f} ohm, loss error rms {np.sqrt(np.mean(error ** 2)):.4f} dB,"
              f" worst {np.max(abs(error)):.4f} dB")
        print(f"  loss at 2 GHz {loss_db(s21[FIT_INDEX]):.4f} dB, at 8 GHz {loss_db(s21[-1]):.3f} dB"
              f" (target {target[-1]:.3f} dB)")
        share = route.cell.l * route.sections / (ladder.Z0 * ladder.route_delay(route.length_mm))
        print(f"  group delay at 2 GHz {group_delay(route) * 1e12:.2f} ps, {share:.4f} of the target L and C")
        for field in FIELDS + ["l", "c"]:
            print(f"  {field:<4} {engineering(getattr(route.cell, field))}")
        if route.coupled:
            print(f"  fext at 2 GHz {fext_db(route, 'a_'):.3f} dB from a, {fext_db(route, 'b_'):.3f} dB from b")
            print(f"  coupling {engineering(route.coupling_c)} and k {route.coupling_k:g} per section")
        if args.write:
            (HERE / f"{name}.spice").write_text(netlist(route, PORTS[name], DESCRIPTIONS[name]))


if __name__ == "__main__":
    main()
