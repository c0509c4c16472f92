# ==============================================================================
# measure.py    figures from ngspice data written by the benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Numeric columns of a wrdata or plain text file; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_response(path):
    """Frequency and complex value from `wrdata file <complex vector>`."""
    table = read_table(path, 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def _log_interpolate(f0, f1, y0, y1, target):
    share = (target - y0) / (y1 - y0)
    return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Least phase margin over every unity crossing of a return ratio T.

    T is positive real at DC for ordinary negative feedback. The lowest
    frequency's phase is taken in (-360, 0], so a loop of the wrong sign has
    a negative margin instead of a large one.
    """
    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    start = math.degrees(phase[0])
    shift = 0.0
    while start + shift > 0:
        shift -= 360.0
    while start + shift <= -360:
        shift += 360.0
    phase_deg = np.degrees(phase) + shift
    level = np.log10(magnitude)
    if level[-1] >= 0:
        raise MeasureError("loop gain is still above 1 at the highest frequency")
    margins = []
    for index in range(len(level) - 1):
        if (level[index] >= 0) != (level[index + 1] >= 0):
            share = level[index] / (level[index] - level[index + 1])
            crossing = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
            margins.append(180.0 + crossing)
    if not margins:
        raise MeasureError("loop gain never crosses 1")
    return min(margins)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def highpass_corner(frequency, response):
    """Lowest -3 dB corner below the largest magnitude."""
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    threshold = magnitude[peak] / math.sqrt(2)
    for index in range(peak, 0, -1):
        if magnitude[index - 1] < threshold:
            return _log_interpolate(frequency[index - 1], frequency[index],
                                    magnitude[index - 1], magnitude[index], threshold)
    raise MeasureError("no -3 dB corner inside the sweep")


def lowpass_corner(frequency, response, reference_hz):
    """First -3 dB point above reference_hz against the gain there."""
    magnitude = np.abs(response)
    if not frequency[0] <= reference_hz < frequency[-1]:
        raise MeasureError("reference frequency outside the sweep")
    reference = float(np.interp(math.log10(reference_hz), np.log10(frequency), magnitude))
    threshold = reference / math.sqrt(2)
    start = int(np.searchsorted(frequency, reference_hz))
    for index in range(start, len(frequency)):
        if magnitude[index] < threshold:
            return _log_interpolate(frequency[index - 1], frequency[index],
                                    magnitude[index - 1], magnitude[index], threshold)
    raise MeasureError("no -3 dB point inside the sweep")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_figures(codes, currents, nominal_code=64, count=128):
    """Range and step of the trim, in percent of the nominal code's current."""
    codes = [int(round(code)) for code in codes]
    if sorted(codes) != list(range(count)):
        raise MeasureError("trim codes are not exactly 0 to %d once each" % (count - 1))
    by_code = dict(zip(codes, currents))
    values = np.array([by_code[code] for code in range(count)])
    nominal = values[nominal_code]
    if nominal <= 0:
        raise MeasureError("nominal current is not positive")
    low = (values[0] / nominal - 1) * 100
    high = (values[-1] / nominal - 1) * 100
    step = float(np.max(np.abs(np.diff(values)))) / nominal * 100
    return low, high, step


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrated_input_noise(frequency, output_density, gain, low_hz, high_hz):
    """RMS of output_density/|gain| over low_hz to high_hz (trapezoid in f)."""
    if frequency[0] > low_hz or frequency[-1] < high_hz:
        raise MeasureError("noise sweep does not cover the band")
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 2000)
    density = np.interp(np.log10(grid), np.log10(frequency), output_density)
    magnitude = np.interp(np.log10(grid), np.log10(frequency), np.abs(gain))
    if np.any(magnitude <= 0):
        raise MeasureError("gain is zero inside the band")
    input_density = density / magnitude
    return math.sqrt(np.trapezoid(input_density ** 2, grid))


# ------------------------------------------------------------------------------
# Channel window
# ------------------------------------------------------------------------------

def window_figures(time, signal, start, periods, frequency):
    """Mean and amplitude at frequency of signal over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("record does not cover the window")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    grid = np.linspace(start, stop, periods * 400 + 1)
    values = np.interp(grid, time, signal)
    length = stop - start
    mean = np.trapezoid(values, grid) / length
    cosine = 2 * np.trapezoid(values * np.cos(2 * math.pi * frequency * grid), grid) / length
    sine = 2 * np.trapezoid(values * np.sin(2 * math.pi * frequency * grid), grid) / length
    return mean, math.hypot(cosine, sine)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_time(time, signal, start, final, band):
    """Time from start until signal last leaves final +- band."""
    if band <= 0:
        raise MeasureError("settling band is not positive")
    if time[0] > start or time[-1] <= start:
        raise MeasureError("record does not cover the start")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    outside = np.abs(signal - final) > band
    after = time >= start
    if outside[-1]:
        raise MeasureError("signal has not settled by the end of the record")
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    index = late[-1]
    previous = signal[index] - final
    following = signal[index + 1] - final
    edge = band if abs(following) <= band and previous > 0 else -band
    share = (edge - previous) / (following - previous)
    return time[index] + share * (time[index + 1] - time[index]) - start


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
