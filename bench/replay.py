# ---------------------------------------------------------------------------
# replay.py    lane logic in Icarus around the analog run
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TX_IMAGE = ROOT / "build" / "rtl" / "lane_tx_words.vvp"
RX_IMAGE = ROOT / "build" / "rtl" / "lane_rx_replay.vvp"

HALF_LINE = re.compile(r"^half ([0-9a-f]{4})$", re.MULTILINE)
FIFO_LINE = re.compile(r"^fifo overflow=([01]) underflow=([01])$", re.MULTILINE)


class ReplayError(RuntimeError):
    pass


def run(image, argument):
    if not image.is_file():
        raise ReplayError(f"{image} is missing (make rtl builds it)")
    try:
        done = subprocess.run(["vvp", "-n", str(image), argument], capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"vvp did not start: {error}") from error
    if done.returncode != 0:
        raise ReplayError(f"{image.name} ended with status {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


# ---------------------------------------------------------------------------
# Transmit halves
# ---------------------------------------------------------------------------
def tx_halves(count):
    """The first count halves that ser_32to16 sends after reset, one per clk250 period."""
    if not isinstance(count, int) or count < 1:
        raise ReplayError(f"count {count!r} is not a positive integer")
    text = run(TX_IMAGE, f"+count={count}")
    halves = [int(value, 16) for value in HALF_LINE.findall(text)]
    if len(halves) != count:
        raise ReplayError(f"expected {count} halves, lane_tx_words printed {len(halves)}:\n{text}")
    return halves


# ---------------------------------------------------------------------------
# Received words through the receive logic
# ---------------------------------------------------------------------------
def rx_check(events, folder):
    """Checker and FIFO figures of (time s, name, value) events replayed into lane_rx_logic."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "events.txt"
    # lane_rx_replay judges names, order and ranges, so every event is written
    try:
        lines = [f"{round(time * 1e12)} {name} {value:x}\n" for time, name, value in events]
    except (TypeError, ValueError) as error:
        raise ReplayError(f"an event is not (time s, name, integer value): {error}") from error
    path.write_text("".join(lines))

    text = run(RX_IMAGE, f"+events={path}")
    flags = FIFO_LINE.findall(text)
    if len(flags) != 1:
        raise ReplayError(f"lane_rx_replay printed {len(flags)} fifo lines:\n{text}")
    try:
        checked = measure.checker(text)
    except measure.MeasureError as error:
        raise ReplayError(f"{error}:\n{text}") from error
    overflow, underflow = (int(flag) for flag in flags[0])
    return {**checked, "overflow": overflow, "underflow": underflow}
