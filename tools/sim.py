#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sim.py    run a standalone bench deck at one corner
# ---------------------------------------------------------------------------
"""Usage: tools/sim.py DECK [--corner tt] [--run FOLDER] [--param NAME=VALUE ...]

The deck names its blocks as `.include spice/NAME.spice`, relative to the
project's root, as signoff expects, and either leaves its models out (signoff
supplies them) or names them as `.include build/corners/tt.spice`. This copies it into a run folder with the chosen corner and absolute
paths, runs ngspice there on one thread and prints its output.
"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"(?im)^(\.include|\.lib)\s+(\S+)(.*)$")
CORNER = re.compile(r"build/corners/\w+\.spice")

# The kit bins a device of nf fingers by its finger width only in this mode.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def prepare(deck, corner, params):
    text = deck.read_text()

    def absolute(match):
        path = CORNER.sub(f"build/corners/{corner}.spice", match[2])
        if not path.startswith(("/", "$")):
            path = str(ROOT / path)
        return f"{match[1]} {path}{match[3]}"

    text = INCLUDE.sub(absolute, text)
    if not CORNER.search(text):
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include {ROOT / 'build/corners' / corner}.spice\n{rest}"
    for name, value in params:
        text = re.sub(rf"(?im)^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=pathlib.Path)
    parser.add_argument("--param", action="append", default=[])
    args = parser.parse_args()

    if not (ROOT / "build/corners" / f"{args.corner}.spice").exists():
        subprocess.run([sys.executable, str(ROOT / "tools/corners.py"), str(ROOT / "signoff/lane.limits.toml"),
                        str(ROOT / "build/corners")], check=True)
    run = args.run or ROOT / "build/run" / f"{args.deck.stem}_{args.corner}"
    run.mkdir(parents=True, exist_ok=True)
    params = [item.split("=", 1) for item in args.param]
    deck = run / args.deck.name
    deck.write_text(prepare(args.deck, args.corner, params))
    (run / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    (run / "ngspice.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or re.search(r"(?im)^\s*(error|.*failed)", done.stdout + done.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
