# ----------------------------------------------------------------------------
# measure.py    figures of the channel from ngspice data
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names) or any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    scale = values[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: {names[0]} does not increase")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Real vectors of an ngspice ASCII rawfile, by name. Names may hold spaces; the header separates them by tabs."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].strip("\t").split("\t")[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: not an ngspice ASCII rawfile ({error})") from None
    if "complex" in " ".join(lines[:start]).lower():
        raise MeasurementError(f"{path}: holds complex data; only real data is read")
    if len(values) != points * (count + 1) or points < 2:
        raise MeasurementError(f"{path}: {len(values)} numbers where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        data = np.array(values, float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"no column {name}; there are {', '.join(table)}")
    return table[key]


def window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g} s")
    return chosen


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density):
    """rms of a noise density in units per root hertz, integrated over the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasurementError("a noise spectrum needs two or more points of frequency and density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("noise frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density is negative or not finite")

    # Trapezoids in ln f, where a decade sweep is uniform: S df = S f dln f.
    power = density ** 2 * frequency
    return math.sqrt(np.trapezoid(power, np.log(frequency)))


def enc_electrons(frequency, density, gain_v_per_fc):
    """Equivalent noise charge: output rms noise over the output per electron."""
    if not gain_v_per_fc > 0:
        raise MeasurementError(f"the gain must be positive, not {gain_v_per_fc}")
    volts_per_electron = gain_v_per_fc * ELECTRON / 1e-15
    return integrated_noise(frequency, density) / volts_per_electron


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

def baseline(time, signal, start, stop):
    chosen = window(time, start, stop)
    t, v = time[chosen], signal[chosen]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def peak(time, signal, start, stop):
    """(time, value) of the highest point in the window, refined by a parabola through its neighbours."""
    chosen = np.flatnonzero(window(time, start, stop))
    index = chosen[np.argmax(signal[chosen])]
    if index in (chosen[0], chosen[-1]):
        raise MeasurementError(f"the maximum lies at the edge of the window {start:g} to {stop:g} s")
    t, v = time[index - 1:index + 2], signal[index - 1:index + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a >= 0:
        return float(t[1]), float(v[1])
    offset = float(np.clip(-b / (2 * a), t[0] - t[1], t[2] - t[1]))
    return float(t[1] + offset), float(c + b * offset + a * offset ** 2)


def peaking_time(time, signal, injected, stop):
    """Time from the injection to the peak, and the peak's height above the baseline before the injection."""
    base = baseline(time, signal, injected - 1e-6, injected)
    when, top = peak(time, signal, injected, stop)
    height = top - base
    if height <= 0:
        raise MeasurementError("no positive pulse after the injection")
    return when - injected, height


def undershoot_percent(time, signal, peak_time, height, level, stop):
    """Largest excursion below the level after the peak, in percent of the pulse height; zero where there is none."""
    if not height > 0:
        raise MeasurementError(f"the pulse height must be positive, not {height}")
    chosen = window(time, peak_time, stop)
    deepest = level - float(np.min(signal[chosen]))
    return max(deepest, 0.0) / height * 100


def pile_up(time, signal, first, period, count, settle=50e-9, span=0.4e-6):
    """Levels just before each of count pulses and their peaks, less the quiet baseline before the first.

    The level is the mean over settle before each charge; the peak is the highest point within span
    after it. Returns (levels, peaks), each one value a pulse, in the signal's unit.
    """
    if count < 2 or not period > span or not settle > 0:
        raise MeasurementError("pile-up needs two or more pulses, each longer than its peak window")
    last = first + (count - 1) * period
    if time[0] > first - period or time[-1] < last + span:
        raise MeasurementError(f"the data cover {time[0]:g} to {time[-1]:g} s, not {first - period:g} to "
                               f"{last + span:g} s")
    quiet = baseline(time, signal, first - period, first)
    levels, peaks = [], []
    for index in range(count):
        at = first + index * period
        levels.append(baseline(time, signal, at - settle, at) - quiet)
        peaks.append(peak(time, signal, at, at + span)[1] - quiet)
    levels, peaks = np.array(levels), np.array(peaks)
    if not peaks[0] > 0:
        raise MeasurementError("no positive first pulse")
    return levels, peaks


def swing_count(time, signal, start, stop, threshold):
    """Swings larger than the threshold between start and stop, each counted at the turn that begins it.

    The first leg, from start to the first turn, is the approach to the level and is not counted; a
    settling step with a small overshoot gives at most one swing, a ringing gives two for each period.
    """
    if not threshold > 0:
        raise MeasurementError(f"the swing threshold must be positive, not {threshold}")
    values = np.asarray(signal, float)[window(time, start, stop)]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value of the signal is not finite")
    direction, extreme, turns = 0, values[0], 0
    for value in values[1:]:
        if direction == 0:
            if abs(value - extreme) > threshold:
                direction = 1 if value > extreme else -1
                extreme = value
        elif (value - extreme) * direction > 0:
            extreme = value
        elif abs(value - extreme) > threshold:
            direction, extreme, turns = -direction, value, turns + 1
    return turns


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def inl_percent(charge, height):
    """Largest deviation from the least-squares line with offset, in percent of the largest height."""
    charge, height = np.asarray(charge, float), np.asarray(height, float)
    if charge.size < 3 or charge.shape != height.shape:
        raise MeasurementError("linearity needs three or more pairs of charge and height")
    slope, offset = np.polyfit(charge, height, 1)
    residual = height - (offset + slope * charge)
    full_scale = float(np.max(np.abs(height)))
    if full_scale == 0:
        raise MeasurementError("every height is zero")
    return float(np.max(np.abs(residual))) / full_scale * 100, slope, offset


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------

def edges(time, signal, level):
    """Times at which the signal crosses the level upwards and downwards, interpolated."""
    above = signal > level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in change:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(float(when))
    return rising, falling


def decision_errors(time, signal, level, windows, expected, end_high_after):
    """Missed plus spurious pulses over the windows, plus one if the output is high at the end."""
    if len(windows) != len(expected):
        raise MeasurementError("each window needs its expected pulse count")
    rising, _ = edges(time, signal, level)
    counts = [sum(start <= edge < stop for edge in rising) for start, stop in windows]
    errors = sum(abs(count - want) for count, want in zip(counts, expected))
    outside = sum(not any(start <= edge < stop for start, stop in windows) for edge in rising)
    stuck = bool(signal[time >= end_high_after].max() > level) if np.any(time >= end_high_after) else True
    return errors + outside + int(stuck), counts


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at one break.

    Each run gives (v_driver, v_load, i_forward): the voltages on both sides of the break and the current
    from the driver side into it. The voltage run injects in series; the current run injects into the load side.
    """
    v_driver, v_load, _ = (np.asarray(part, complex) for part in voltage_run)
    _, _, i_forward = (np.asarray(part, complex) for part in current_run)
    voltage_gain = -v_driver / v_load
    current_gain = -i_forward / (i_forward + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop):
    """(phase margin in degrees, crossover in Hz) of a negative-feedback loop gain that is positive at DC."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 2 or frequency.shape != loop.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a loop gain needs two or more points at increasing frequencies")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above one")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise MeasurementError("the loop gain never falls to one")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # A negative-feedback loop starts between an integrator's -90 deg and 0; a sign slip starts near 180.
    if abs(phase[0]) > 135:
        raise MeasurementError(f"the loop gain's phase is {phase[0]:.0f} deg at the lowest frequency: a positive-feedback loop")
    share = np.log(magnitude[index - 1]) / np.log(magnitude[index - 1] / magnitude[index])
    crossover = float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + at), crossover
