# ==============================================================================
# measure.py    figures from ngspice data written by the benches
# ==============================================================================

import math
import re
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
    frequency's phase is taken in (-315, 45], so a small lead from a zero
    stays a lead while an integrator of the wrong sign (+90) reads as -270
    and gets a negative margin instead of a large one.
    """
    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    start = math.degrees(phase[0])
    shift = 0.0
    while start + shift > 45:
        shift -= 360.0
    while start + shift <= -315:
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

def rising(time, signal):
    """time and signal with repeated time points dropped, the later value kept.

    ngspice can accept two points within 1e-16 s of each other at a breakpoint,
    which its written record shows as one time. Time that falls is an error.
    """
    time, signal = np.asarray(time), np.asarray(signal)
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time is not rising")
    keep = np.append(step > 0, True)
    return time[keep], signal[keep]


def window_figures(time, signal, start, periods, frequency):
    """Mean and amplitude at frequency of signal over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("record does not cover the window")
    time, signal = rising(time, signal)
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
    time, signal = rising(time, signal)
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


# ------------------------------------------------------------------------------
# ASCII rawfile
# ------------------------------------------------------------------------------

def read_ascii_raw(path):
    """Variable names and real columns of one plot written by ngspice `write`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for offset in range(1, count + 1):
                fields = lines[index + offset].split("\t")
                fields = [field for field in fields if field != ""]
                if len(fields) < 3 or int(fields[0]) != offset - 1:
                    raise MeasureError(f"{path}: bad variable line {index + offset + 1}")
                names.append(fields[1])
            index += count + 1
            continue
        if line.startswith("Values:"):
            index += 1
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    else:
        raise MeasureError(f"{path}: no Values section")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected real")
    points = int(header.get("No. Points", "-1"))
    values = []
    for line in lines[index:]:
        for field in line.split():
            values.append(field)
    count = len(names)
    if points <= 0 or count == 0 or len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} values for {points} points of {count} variables")
    table = np.empty((points, count))
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise MeasureError(f"{path}: point {point} out of order")
        try:
            table[point] = [float(value) for value in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}: not a number at point {point}")
    return names, table


def read_printed(path, names):
    """Values printed by ngspice `print a b > file` as lines of name = value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: not name = value: {line.strip()}")
        name = fields[0].strip()
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing " + ", ".join(missing))
    return values


def is_flicker(name):
    return name.endswith("_flicker") or "1/f" in name


def generator_path(name):
    """Path of a noise generator below the top level, without the device letter.

    onoise_n.xdut.xgm.xm1.nsg13_hv_nmos_flicker gives
    xdut.xgm.xm1.nsg13_hv_nmos_flicker, and a top-level device gives "".
    """
    device = name[len("onoise_"):]
    parts = device.split(".", 1)
    return parts[1] if len(parts) == 2 else ""


def instance_of(name, depth=2):
    """Instance that holds a noise generator, at most depth levels down."""
    path = generator_path(name)
    if not path:
        return name[len("onoise_"):]
    levels = path.split(".")[:-1]
    return ".".join(levels[:depth]) if levels else path


def in_chopped(name, chopped, kept=()):
    """Chopped instances that hold a generator, none where kept holds it."""
    path = generator_path(name)
    if any(path.startswith(f"{device}.") for device in kept):
        return []
    return [instance for instance in chopped if path.startswith(f"{instance}.")]


def white_floor_output(names, table, chopped, kept=()):
    """Output noise density with the flicker parts of chopped instances removed.

    chopped holds instance paths such as x1.xccia; a generator belongs to one
    when its path continues the instance path with a dot. Devices in kept lie
    inside a chopped instance but outside its choppers, so their flicker stays.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("noise data lacks frequency or onoise_spectrum")
    total = table[:, names.index("onoise_spectrum")] ** 2
    found = set()
    for column, name in enumerate(names):
        if not (name.startswith("onoise_") and is_flicker(name)):
            continue
        owners = in_chopped(name, chopped, kept)
        if owners:
            total = total - table[:, column] ** 2
            found.update(owners)
    missing = set(chopped) - found
    if missing:
        raise MeasureError("no flicker generators found under " + ", ".join(sorted(missing)))
    return table[:, names.index("frequency")], np.sqrt(np.maximum(total, 0.0))


def noise_gain(names, table):
    """Gain from the input source to the output, as onoise over inoise."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in names:
            raise MeasureError(f"noise data lacks {name}")
    output = table[:, names.index("onoise_spectrum")]
    referred = table[:, names.index("inoise_spectrum")]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError("noise density is not positive")
    return output / referred


def white_floor_noise(names, table, chopped, low_hz, high_hz, kept=()):
    """Input-referred rms with the flicker of chopped instances removed."""
    frequency, output = white_floor_output(names, table, chopped, kept)
    return integrated_input_noise(frequency, output, noise_gain(names, table), low_hz, high_hz)


def flicker_noise(names, table, devices, low_hz, high_hz):
    """Input-referred rms of the flicker generators of the named devices."""
    frequency = table[:, names.index("frequency")] if "frequency" in names else None
    gain = noise_gain(names, table)
    power = np.zeros(len(table))
    for device in devices:
        columns = [column for column, name in enumerate(names)
                   if name.startswith("onoise_") and is_flicker(name)
                   and generator_path(name).startswith(f"{device}.")]
        if not columns:
            raise MeasureError(f"no flicker generator found under {device}")
        power = power + np.sum(table[:, columns] ** 2, axis=1)
    return integrated_input_noise(frequency, np.sqrt(power), gain, low_hz, high_hz)


def noise_generators(names, table, tolerance=1e-3):
    """Columns of the single generators, without the devices' totals.

    ngspice writes each device's total beside its generators, whose names
    continue the total's name after an underscore. The generators must add
    up to onoise_spectrum in power, or some are missing.
    """
    sources = [column for column, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not sources:
        raise MeasureError("noise data lists no generators")
    known = {names[column] for column in sources}
    totals = set()
    for column in sources:
        name = names[column]
        for position, letter in enumerate(name):
            if letter == "_" and name[:position] in known:
                totals.add(name[:position])
    generators = [column for column in sources if names[column] not in totals]
    power = np.sum(table[:, generators] ** 2, axis=1)
    expected = table[:, names.index("onoise_spectrum")] ** 2
    if np.any(np.abs(power - expected) > tolerance * expected):
        raise MeasureError("noise generators do not add up to onoise_spectrum")
    return generators


def noise_by_instance(names, table, chopped, low_hz, high_hz, kept=()):
    """Input-referred rms of each instance, with the flicker of chopped ones removed."""
    gain = noise_gain(names, table)
    frequency = table[:, names.index("frequency")]
    powers = {}
    for column in noise_generators(names, table):
        name = names[column]
        if is_flicker(name) and in_chopped(name, chopped, kept):
            continue
        instance = instance_of(name)
        powers[instance] = powers.get(instance, 0.0) + table[:, column] ** 2
    return {instance: integrated_input_noise(frequency, np.sqrt(power), gain, low_hz, high_hz)
            for instance, power in powers.items()}


def periodic_difference(time, signal, step_time, period, periods, points_per_period=10000):
    """signal(t) - signal(t - periods * period) on a grid from step_time.

    Ripple and switching spikes that repeat every period cancel, and what
    is left is the response to whatever changed at step_time.
    """
    span = periods * period
    if time[0] > step_time - span or time[-1] < step_time + span * (1 - 1e-9):
        raise MeasureError("record does not cover the periods before and after the step")
    grid = np.linspace(step_time, step_time + span, periods * points_per_period + 1)
    now = np.interp(grid, time, signal)
    before = np.interp(grid - span, time, signal)
    return grid - step_time, now - before


# ngspice's last fallback for an operating point, a pseudo-transient whose end
# is not a DC solution; Newton, and gmin or source stepping that completed, end
# in a Newton solution of the circuit at its own gmin
NOT_A_SOLUTION = "Transient op started"


def solution_method(output):
    """How ngspice reached the operating point, from its log.

    ngspice notes each stepping method that it starts, and it starts one only
    after the one before has failed. It warns of a failure but not always, and
    prints nothing when a method completes. Device warnings on the standard
    error can share a line with these notes.
    """
    if NOT_A_SOLUTION in output:
        raise MeasureError("the operating point came from the pseudo-transient")
    started = re.findall(r"note: starting ([a-z0-9 ]+? stepping)", output.lower())
    failed = set(re.findall(r"warning: ([a-z0-9 ]+? stepping) failed", output.lower()))
    # ngspice starts a method only after the one before it failed
    if not started:
        return "Newton"
    if started[-1] in failed:
        raise MeasureError("every stepping method that ngspice started failed")
    return started[-1] + ", ending in Newton at the circuit's gmin"


# printed by `rusage trantime tranpoints` after a transient
TRANSIENT_COST = {"cpu_s": r"Transient analysis time = ([0-9.eE+-]+)",
                  "points": r"Transient timepoints = ([0-9]+)"}


def transient_cost(output):
    """CPU seconds and time points of the one transient in an ngspice log."""
    figures = {}
    for name, pattern in TRANSIENT_COST.items():
        found = re.findall(pattern, output)
        if len(found) != 1:
            raise MeasureError(f"the log has {len(found)} lines for the transient's {name}, "
                               "not one")
        figures[name] = float(found[0])
    return figures["cpu_s"], int(figures["points"])


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
