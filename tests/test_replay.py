# ---------------------------------------------------------------------------
# test_replay.py    lane logic in Icarus through files of words
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import replay  # noqa: E402

PERIOD      = 4e-9
STEP        = 1e-12
RELEASE     = 21e-9       # reset falls between the ck250 rises at 18 and 22 ns
FIRST_WRITE = 22e-9       # wck250 rise of window 0, before its phase
END         = 260e-9
WINDOWS     = math.ceil((END - FIRST_WRITE) / PERIOD) + 8

# Latency of the receive logic for a write phase between 0 and 4 ns
# Two wck250 rises release the write reset, so window 2 is the first written.
# Window 3 is written at 34 ns plus the phase and seen by the reader two ck250
# rises later, so the reader starts at 46 ns. The first pair (windows 2 and 3)
# leaves des_16to32 at 54 ns and the checker takes it at the ck125 rise at
# 58.2 ns. It loads with the first word and locks on the second, whose 32
# bits extend a run from the first, and counts from the third word on. Its
# counters trail the words checked by two ck125 rises, so the last two words
# of a run are checked but not yet counted when it ends.
FIRST_CHECK = 58.2e-9
LOCK_BITS   = 64
COUNT_LAG   = 2


# ---------------------------------------------------------------------------
# Streams and events
# ---------------------------------------------------------------------------
def serial(halves):
    """Bits in the order the tree sends them, d[0] of each half first."""
    return [(half >> i) & 1 for half in halves for i in range(16)]


def prbs_stream(bits_needed):
    """Serial stream of tx_halves from its first nonzero half on."""
    halves = replay.tx_halves(bits_needed // 16 + 8)
    first = next(index for index, half in enumerate(halves) if half)
    return serial(halves[first:])


def windows(bits, offset, count, flip=None):
    bits = list(bits)
    if flip is not None:
        bits[flip] ^= 1
    words = []
    for window in range(count):
        chunk = bits[offset + 16 * window: offset + 16 * window + 16]
        assert len(chunk) == 16, "stream too short for the windows asked"
        words.append(sum(bit << i for i, bit in enumerate(chunk)))
    return words


def lane_events(words, phase, end=END):
    """Reset, read clocks and one written word per wck250 rise, phase(w) in s."""
    events = [(STEP, "reset", 1), (RELEASE, "reset", 0)]
    rise, index = 2e-9, 0
    while rise < end:
        events += [(rise, "ck250", 1), (rise + PERIOD / 2, "ck250", 0)]
        if index % 2 == 0:
            events += [(rise + 0.2e-9, "ck125", 1), (rise + 4.2e-9, "ck125", 0)]
        rise, index = rise + PERIOD, index + 1
    for window, word in enumerate(words):
        write = FIRST_WRITE + window * PERIOD + phase(window)
        events += [(write - STEP, "data", word), (write, "wck250", 1), (write + PERIOD / 2, "wck250", 0)]
    events = [event for event in events if event[0] < end]
    return sorted(events, key=lambda event: event[0])


def expected_bits(events):
    checks = [time for time, name, value in events if name == "ck125" and value == 1 and time > FIRST_CHECK - STEP]
    return 32 * (len(checks) - COUNT_LAG) - LOCK_BITS


def steady(phase):
    return lambda window: phase


@pytest.fixture(scope="module")
def stream():
    return prbs_stream(16 * (WINDOWS + 2))


# ---------------------------------------------------------------------------
# Transmit halves
# ---------------------------------------------------------------------------
def test_halves_are_prbs7_after_reset():
    halves = replay.tx_halves(40)
    assert len(halves) == 40 and all(0 <= half <= 0xFFFF for half in halves)
    leading = next(index for index, half in enumerate(halves) if half)
    assert 1 <= leading <= 3

    bits = numpy.array(serial(halves[leading:]))
    assert bits.size >= 2 * 127
    period = measure.prbs7(length=127)
    matches = [shift for shift in range(127)
               if numpy.array_equal(bits, numpy.resize(numpy.roll(period, -shift), bits.size))]
    assert len(matches) == 1

    # the same halves sent d[15] first must not pass
    reversed_bits = numpy.array([(half >> (15 - i)) & 1 for half in halves[leading:] for i in range(16)])
    assert not any(numpy.array_equal(reversed_bits, numpy.resize(numpy.roll(period, -shift), bits.size))
                   for shift in range(127))


def test_halves_prefix_is_stable():
    assert replay.tx_halves(5) == replay.tx_halves(40)[:5]


@pytest.mark.parametrize("count", [0, -3, 2.5, "8"])
def test_halves_bad_count_raises(count):
    with pytest.raises(replay.ReplayError):
        replay.tx_halves(count)


def test_halves_image_needs_count():
    with pytest.raises(replay.ReplayError, match="count"):
        replay.run(replay.TX_IMAGE, "+other=1")


# ---------------------------------------------------------------------------
# Loopback through the receive logic
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset, phase", [(0, 0.7e-9), (5, 1.9e-9), (11, 3.3e-9), (15, 0.05e-9)])
def test_loopback_clean(stream, tmp_path, offset, phase):
    events = lane_events(windows(stream, offset, WINDOWS), steady(phase))
    result = replay.rx_check(events, tmp_path)
    assert result["errors"] == 0 and result["locked"] == 1
    # ck125 rises at 58.2, 66.2 ... 258.2 ns check 26 words and count 24
    assert result["bits"] == expected_bits(events) == 32 * 24 - LOCK_BITS
    assert result["overflow"] == 0 and result["underflow"] == 0
    assert (tmp_path / "events.txt").read_text().splitlines()[0] == "1 reset 1"


def test_clocks_starting_after_reset(stream, tmp_path):
    # The long route releases reset before the first ck125 rise, so no read
    # clock edge falls inside reset and the checker must still start cleared.
    events = [event for event in lane_events(windows(stream, 0, WINDOWS), steady(0.7e-9))
              if event[1] not in ("ck250", "ck125") or event[0] > RELEASE]
    result = replay.rx_check(events, tmp_path)
    assert result["errors"] == 0 and result["locked"] == 1
    assert result["bits"] == expected_bits(events) == 32 * 24 - LOCK_BITS


def test_events_at_one_time_apply_together(stream, tmp_path):
    # every second word listed after the wck250 rise it shares a picosecond with
    events = lane_events(windows(stream, 2, WINDOWS), steady(2.3e-9))
    words = [index for index, event in enumerate(events) if event[1] == "data"]
    for index in words[1::2]:
        time, name, value = events[index]
        events[index] = (time + STEP, name, value)
    events.sort(key=lambda event: (round(event[0] * 1e12), event[1] == "data"))
    result = replay.rx_check(events, tmp_path)
    assert result["errors"] == 0 and result["bits"] == expected_bits(events)


def test_events_file_in_whole_ps(tmp_path):
    replay.rx_check(lane_events([0x1234], steady(0.7e-9), end=40e-9), tmp_path)
    lines = (tmp_path / "events.txt").read_text().splitlines()
    assert "22699 data 1234" in lines and "22700 wck250 1" in lines
    assert lines[:3] == ["1 reset 1", "2000 ck250 1", "2200 ck125 1"]


@pytest.mark.parametrize("window", [12, 30])
def test_one_flipped_bit_one_error(stream, tmp_path, window):
    offset = 7
    flip = offset + 16 * window + 9
    events = lane_events(windows(stream, offset, WINDOWS, flip=flip), steady(1.1e-9))
    result = replay.rx_check(events, tmp_path)
    assert result["errors"] == 1 and result["locked"] == 1
    assert result["bits"] == expected_bits(events)


# ---------------------------------------------------------------------------
# Write clock phase against the read clock
# ---------------------------------------------------------------------------
def ramp(start, step, first, steps, every=1):
    return lambda window: start + step * min(steps, max(0, (window - first) // every + 1))


def test_phase_steps_through_one_ns(stream, tmp_path):
    # up in four 250 ps steps, eight windows apart
    events = lane_events(windows(stream, 3, WINDOWS), ramp(0.7e-9, 0.25e-9, 16, 4, every=8))
    result = replay.rx_check(events, tmp_path)
    assert result["overflow"] == 0 and result["underflow"] == 0
    assert result["errors"] == 0 and result["locked"] == 1
    assert result["bits"] == expected_bits(events)


def test_phase_steps_back_through_one_ns(stream, tmp_path):
    events = lane_events(windows(stream, 3, WINDOWS), ramp(1.7e-9, -0.25e-9, 16, 4, every=8))
    result = replay.rx_check(events, tmp_path)
    assert result["overflow"] == 0 and result["underflow"] == 0
    assert result["errors"] == 0 and result["bits"] == expected_bits(events)


def test_slow_write_clock_underflows(stream, tmp_path):
    events = lane_events(windows(stream, 3, WINDOWS), ramp(0.7e-9, 1e-9, 16, 24))
    result = replay.rx_check(events, tmp_path)
    assert result["underflow"] == 1 and result["overflow"] == 0


def test_fast_write_clock_overflows(stream, tmp_path):
    events = lane_events(windows(stream, 3, WINDOWS), ramp(0.7e-9, -1e-9, 16, 24))
    result = replay.rx_check(events, tmp_path)
    assert result["overflow"] == 1 and result["underflow"] == 0


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
GOOD = [(1e-12, "reset", 1), (2e-9, "ck250", 1), (3e-9, "reset", 0)]


@pytest.mark.parametrize("bad", [
    [(1e-9, "clock", 1)],
    [(2e-9, "ck250", 1), (1e-9, "ck250", 0)],
    [(-1e-9, "reset", 1)],
    [(1e-9, "data", 0x10000)],
    [(1e-9, "ck250", 2)],
    [(1e-9, "ck250", -1)],
    [(1e-9, "ck250 1", 1)],
    [(1e-9, "", 1)],
])
def test_garbled_events_raise(tmp_path, bad):
    with pytest.raises(replay.ReplayError, match="line"):
        replay.rx_check(GOOD + bad, tmp_path)


@pytest.mark.parametrize("bad", [[(float("nan"), "reset", 1)], [(1e-9, "data", 1.5)], [(1e-9, "data")]])
def test_unwritable_events_raise(tmp_path, bad):
    with pytest.raises(replay.ReplayError):
        replay.rx_check(GOOD + bad, tmp_path)


@pytest.mark.parametrize("text", ["12x ck250 1\n", "1e3 ck250 1\n", "100 ck250\n", "100 data 1g\n",
                                  "100 data 12345\n", "\n", "100 ck250 1 extra\n"])
def test_garbled_lines_raise(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text("1 reset 1\n" + text + "5000 reset 0\n")
    with pytest.raises(replay.ReplayError, match="line 2"):
        replay.run(replay.RX_IMAGE, f"+events={path}")


def test_empty_events_raise(tmp_path):
    with pytest.raises(replay.ReplayError, match="no events"):
        replay.rx_check([], tmp_path)


def test_missing_events_file_raises(tmp_path):
    with pytest.raises(replay.ReplayError, match="cannot open"):
        replay.run(replay.RX_IMAGE, f"+events={tmp_path / 'none.txt'}")


def test_missing_transmit_image_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "TX_IMAGE", tmp_path / "none.vvp")
    with pytest.raises(replay.ReplayError, match="missing"):
        replay.tx_halves(4)


def test_missing_receive_image_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "RX_IMAGE", tmp_path / "none.vvp")
    with pytest.raises(replay.ReplayError, match="missing"):
        replay.rx_check(GOOD, tmp_path)


def fake_image(folder, lines):
    source = folder / "fake.sv"
    body = " ".join(f'$display("{line}");' for line in lines)
    source.write_text(f"module fake; initial begin {body} end endmodule\n")
    image = folder / "fake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    return image


@pytest.mark.parametrize("lines", [
    ["fifo overflow=0 underflow=0"],
    ["prbs_check bits=100 errors=0 locked=1"],
    ["fifo overflow=x underflow=x", "prbs_check bits=100 errors=0 locked=1"],
    ["fifo overflow=0 underflow=0", "prbs_check bits=x errors=x locked=x"],
])
def test_missing_result_line_raises(tmp_path, monkeypatch, lines):
    monkeypatch.setattr(replay, "RX_IMAGE", fake_image(tmp_path, lines))
    with pytest.raises(replay.ReplayError):
        replay.rx_check(GOOD, tmp_path)


def test_short_halves_output_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "TX_IMAGE", fake_image(tmp_path, ["half 1234", "half 00x0"]))
    with pytest.raises(replay.ReplayError, match="expected 2 halves"):
        replay.tx_halves(2)
