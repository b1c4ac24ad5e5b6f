#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners.py    model headers for standalone block benches
# ---------------------------------------------------------------------------
"""Write build/corners/CORNER.spice for every corner of the locked limits."""

import os
import pathlib
import sys
import tomllib

COMBINED = "{pdk}/sky130A/libs.tech/combined"
LEVEL = {None: "typical", "typ": "typical", "high": "high", "low": "low"}
FILE_LEVEL = {None: "nom", "typ": "nom", "high": "high", "low": "low"}


def header(corner, pdk_root):
    base = COMBINED.format(pdk=pdk_root)
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    rescap = f"res_{LEVEL[res]}__cap_{LEVEL[cap]}"
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{FILE_LEVEL[res]}.spice",
        f".include {base}/continuous/parameters_cap_{FILE_LEVEL[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    limits = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "signoff/lane.limits.toml")
    out = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "build/corners")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    corners = tomllib.loads(limits.read_text())["corner"]
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (out / f"{corner['name']}.spice").write_text(header(corner, pdk_root))


if __name__ == "__main__":
    main()
