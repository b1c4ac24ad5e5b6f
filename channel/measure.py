# ---------------------------------------------------------------------------
# measure.py    S-parameters, loss and pulse responses from ngspice
# ---------------------------------------------------------------------------
import pathlib

import numpy as np


# ---------------------------------------------------------------------------
# ngspice tables
# ---------------------------------------------------------------------------
def read_table(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns the scale and a dictionary of vectors. A name that heads two
    neighbouring columns is a complex vector (real, imaginary).
    """
    lines = pathlib.Path(path).read_text().split("\n")
    lines = [line.split() for line in lines if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names for rows of unequal or other length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise ValueError(f"{path}: {name} appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale {header[0]} does not increase")
    return scale, vectors


# ---------------------------------------------------------------------------
# S-parameters
# ---------------------------------------------------------------------------
def transmission(out_p, out_n, source_p, source_n):
    """SDD21 (or SDD from one pair to another) between 50 ohm ports.

    source_p and source_n are the open-circuit voltages behind the source
    resistors, so a matched load sees half of their difference.
    """
    drive = np.asarray(source_p) - np.asarray(source_n)
    if np.any(drive == 0):
        raise ValueError("no differential drive")
    return 2 * (np.asarray(out_p) - np.asarray(out_n)) / drive


def decibels(s21):
    s21 = np.asarray(s21)
    if np.any(s21 == 0):
        raise ValueError("zero transmission has no level in dB")
    return 20 * np.log10(abs(s21))


def level_at(frequency, s21, at):
    """|S21| in dB at one frequency, interpolated linearly in dB."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must increase")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(at, frequency, decibels(s21)))


# ---------------------------------------------------------------------------
# Pulse response
# ---------------------------------------------------------------------------
def bit_spectrum(frequency, bit, edge, start):
    """Spectrum of a unit trapezoidal bit as ngspice's PULSE makes it.

    The bit starts rising at start, rises and falls in edge and is high for
    bit - edge, so it is bit wide between its half-amplitude points.
    """
    centre = start + edge + (bit - edge) / 2
    omega = 2 * np.pi * np.asarray(frequency)
    return bit * np.sinc(frequency * bit) * np.sinc(frequency * edge) * np.exp(-1j * omega * centre)


def pulse_response(frequency, s21, bit, edge, start, points=8192):
    """Response to a unit bit through S21, by inverse FFT.

    frequency must be the grid k * df for k = 1 ... K. The DC value comes from
    the even part of S21 extrapolated from the first two points. The result
    repeats every 1 / df.
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.shape != s21.shape or len(frequency) < 16:
        raise ValueError("S21 needs at least 16 points and one value per frequency")
    if not np.all(np.isfinite(s21)):
        raise ValueError("S21 has values that are not finite")
    step = frequency[0]
    if step <= 0 or not np.allclose(frequency, step * np.arange(1, len(frequency) + 1), rtol=1e-6, atol=0):
        raise ValueError("frequencies must be k * df from k = 1")
    if points < 2 * len(frequency):
        raise ValueError("too few time points for the frequency range")
    dc = s21[0].real - (s21[1].real - s21[0].real) / 3
    spectrum = np.concatenate(([dc * bit], s21 * bit_spectrum(frequency, bit, edge, start)))
    waveform = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, waveform


def mismatch(time, waveform, reference_time, reference):
    """Largest difference from the reference over its span, relative to its peak."""
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    time = np.asarray(time, dtype=float)
    if len(reference) < 2 or len(time) < 2:
        raise ValueError("empty waveform")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) < 0):
        raise ValueError("time must increase")
    if time[0] > reference_time[0] or time[-1] < reference_time[-1]:
        raise ValueError("waveform does not cover the reference span")
    peak = np.max(abs(reference))
    if not np.isfinite(peak) or peak == 0:
        raise ValueError("reference has no peak")
    return float(np.max(abs(np.interp(reference_time, time, waveform) - reference)) / peak)


def cursors(time, waveform, sample, bit, offsets=(-1, 0, 1, 2)):
    """Waveform at sample + k * bit for each offset k, interpolated."""
    time = np.asarray(time, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    wanted = sample + np.asarray(offsets) * bit
    if wanted.min() < time[0] or wanted.max() > time[-1]:
        raise ValueError("a cursor lies outside the waveform")
    return dict(zip(offsets, np.interp(wanted, time, waveform).tolist()))


def crossing(time, waveform, level):
    """First time a rising waveform reaches level, interpolated."""
    time = np.asarray(time, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    above = np.nonzero(waveform >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"waveform never rises through {level:g}")
    k = above[0]
    return float(np.interp(level, waveform[k - 1:k + 1], time[k - 1:k + 1]))
