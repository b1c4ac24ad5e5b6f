# ---------------------------------------------------------------------------
# test_dcosim_demo.py    lane logic in d_cosim looped through kit buffers
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_dcosim_demo_error_free(tmp_path):
    subprocess.run(["make", "-s", "build/rtl/lane_logic.spice"], cwd=ROOT, check=True)
    done = subprocess.run([sys.executable, "tools/sim.py", "bench/blocks/dcosim_demo.sp",
                           "--corner", "tt", "--run", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-4000:] + done.stderr

    found = re.findall(r"^prbs_check bits=(\d+) errors=(\d+) locked=(\d)$", done.stdout, re.M)
    assert len(found) == 1, "checker line missing"
    bits, errors, locked = map(int, found[0])
    assert locked == 1 and errors == 0
    assert bits > 800
