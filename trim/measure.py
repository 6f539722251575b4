import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)


class MeasureError(Exception):
    pass


def _series(x, y, what, length=2):
    x, y = np.asarray(x), np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: the scale and the values differ in shape ({x.shape} and {y.shape})")
    if x.size < length:
        raise MeasureError(f"{what}: {x.size} points, at least {length} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the data hold values that are not numbers")
    if np.any(np.diff(x.real) <= 0):
        raise MeasureError(f"{what}: the scale does not rise monotonically")
    return x.real.astype(float), y


def peak(frequency, response):
    """Centre frequency, Q and peak gain (dB) of a band-pass response from an AC sweep."""
    frequency, response = _series(frequency, response, "AC sweep", 5)
    if frequency[0] <= 0:
        raise MeasureError("AC sweep: frequencies must be positive")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("AC sweep: the response is zero at some frequency")
    level, scale = 20 * np.log10(magnitude), np.log(frequency)

    top = int(np.argmax(level))
    if top == 0 or top == level.size - 1:
        raise MeasureError(f"AC sweep: the largest response lies at the sweep's edge ({frequency[top]:.4g} Hz), "
                           "so there is no peak inside it")

    # PARABOLA THROUGH THE TOP THREE POINTS
    u, v = scale[top - 1:top + 2], level[top - 1:top + 2]
    a, b, c = np.polyfit(u - u[1], v, 2)
    if a >= 0:
        raise MeasureError("AC sweep: the response is not peaked around its largest point")
    offset = float(np.clip(-b / (2 * a), u[0] - u[1], u[2] - u[1]))
    centre = math.exp(u[1] + offset)
    gain = float(a * offset ** 2 + b * offset + c)

    # HALF-POWER POINTS
    edge = gain - HALF_POWER_DB
    below = np.nonzero(level[:top] < edge)[0]
    above = np.nonzero(level[top:] < edge)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"AC sweep: the response does not fall 3 dB on both sides of {centre:.4g} Hz")
    low, high = below[-1], top + above[0]
    lower = math.exp(np.interp(edge, level[low:low + 2], scale[low:low + 2]))
    upper = math.exp(np.interp(-edge, -level[high - 1:high + 1], scale[high - 1:high + 1]))
    return centre, centre / (upper - lower), gain


def average(time, values, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    time, values = _series(time, values, "waveform")
    values = values.real.astype(float)
    if not stop > start:
        raise MeasureError(f"average: the window {start:g} to {stop:g} s is empty")
    span = time[-1] - time[0]
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasureError(f"average: the window {start:g} to {stop:g} s lies outside the waveform "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"average: only {np.count_nonzero(inside)} points from {start:g} to {stop:g} s")
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.interp(t, time, values)
    return float(np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2 / (stop - start))


def tones(time, values, frequencies, start, stop):
    """Complex peak amplitude of each frequency over a window of whole periods."""
    time, values = _series(time, values, "waveform")
    values = values.real.astype(float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not stop > start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"DFT: the window {start:g} to {stop:g} s lies outside the waveform "
                           f"({time[0]:g} to {time[-1]:g} s)")
    periods = (stop - start) * frequencies
    if np.any(frequencies <= 0) or np.any(np.abs(periods - np.round(periods)) > 1e-6 * np.maximum(periods, 1)):
        raise MeasureError(f"DFT: the window holds {', '.join(f'{p:.6g}' for p in periods)} periods, not whole ones")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 4 * np.max(periods):
        raise MeasureError(f"DFT: only {inside} points for {np.max(periods):.0f} periods")

    # Resample the piecewise-linear waveform onto a uniform grid, on which the sum over whole periods is exact.
    count = int(max(4096, 2 * inside, 64 * np.max(periods)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    phases = np.exp(-2j * np.pi * np.outer(frequencies, grid - start))
    return 2 * phases @ samples / count


def thd(time, values, fundamental, start, stop, harmonics=9):
    """Total harmonic distortion (dB) from harmonics 2 to the given order."""
    amplitudes = np.abs(tones(time, values, fundamental * np.arange(1, harmonics + 1), start, stop))
    if amplitudes[0] <= 0:
        raise MeasureError(f"THD: no response at the fundamental {fundamental:g} Hz")
    ratio = math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    if ratio <= 0:
        raise MeasureError("THD: the harmonics are exactly zero, which no simulation gives")
    return 20 * math.log10(ratio)


def selectivity(pass_db, side_dbs):
    """Passband response over the larger of the side responses (dB)."""
    side_dbs = [float(value) for value in side_dbs]
    if not side_dbs or not all(map(math.isfinite, [pass_db, *side_dbs])):
        raise MeasureError(f"selectivity: responses {pass_db!r} and {side_dbs!r} are not all numbers")
    return pass_db - max(side_dbs)


def load_current(frequency, voltage_density, ohms, farads):
    """Noise current into a noiseless R parallel C load, from the noise voltage across it."""
    frequency, voltage_density = _series(frequency, voltage_density, "noise spectrum")
    impedance = ohms / np.sqrt(1 + (2 * np.pi * frequency * ohms * farads) ** 2)
    return np.abs(voltage_density) / impedance


def noise_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency, density = _series(frequency, density, "noise spectrum", 3)
    density = np.abs(density).astype(float)
    if not high > low or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"noise: the band {low:g} to {high:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(f, frequency, density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(f)) / 2))


def ringing_decay(time, values, step_time, frequency, final_start, final_stop, early=2, late=7):
    """Decay (dB) of the peak deviation from the final value, from one cycle of f0 after a step to a later one."""
    time, values = _series(time, values, "waveform")
    values = values.real.astype(float)
    if not frequency > 0 or not late > early >= 1:
        raise MeasureError(f"ringing: cycles {early} and {late} of {frequency!r} Hz cannot be measured")
    final = average(time, values, final_start, final_stop)
    period = 1 / frequency
    if final_start < step_time + late * period:
        raise MeasureError("ringing: the final value window starts before the last measured cycle ends")

    deviations = []
    for cycle in (early, late):
        start, stop = step_time + (cycle - 1) * period, step_time + cycle * period
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 16:
            raise MeasureError(f"ringing: only {np.count_nonzero(inside)} points in cycle {cycle} after the step")
        x = np.concatenate((np.interp([start, stop], time, values), values[inside]))
        deviations.append(float(np.max(np.abs(x - final))))
    if deviations[1] <= 0 or deviations[0] <= 0:
        raise MeasureError(f"ringing: deviations {deviations[0]:g} and {deviations[1]:g} leave no ratio")
    return 20 * math.log10(deviations[0] / deviations[1])


def settle_time(time, values, final, tolerance, start):
    """Time from start until the waveform enters final +- tolerance and stays there to its end."""
    time, values = _series(time, values, "waveform")
    values = values.real.astype(float)
    if not tolerance > 0 or not math.isfinite(final):
        raise MeasureError(f"settling: band {final!r} +- {tolerance!r} cannot be measured")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settling: start {start:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise MeasureError(f"settling: the waveform is still outside {final:g} +- {tolerance:g} at its end")
    if not outside.size or time[outside[-1]] < start:
        return 0.0

    # CROSSING INTO THE BAND, LINEAR BETWEEN THE LAST POINT OUT AND THE NEXT
    last = outside[-1]
    edge = final + math.copysign(tolerance, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def window_edges(sweep, watched, moved, limit, ends=False):
    """Values of moved where watched first departs by limit from its value at sweep 0, walking out either way.

    With ends, a side on which watched never departs gives moved at the sweep's end on that side.
    """
    sweep, watched = _series(sweep, watched, "sweep", 5)
    moved = np.asarray(moved).real.astype(float)
    watched = watched.real.astype(float)
    if moved.shape != sweep.shape or not np.all(np.isfinite(moved)):
        raise MeasureError("sweep: the moved values do not match the sweep")
    if not limit > 0 or not sweep[0] < 0 < sweep[-1]:
        raise MeasureError(f"sweep: {sweep[0]:g} to {sweep[-1]:g} with limit {limit!r} leaves no window around 0")
    rest = float(np.interp(0.0, sweep, watched))
    centre = int(np.searchsorted(sweep, 0.0))
    edges = []
    for indices in (range(centre - 1, -1, -1), range(centre, sweep.size)):
        previous = None
        for index in indices:
            if abs(watched[index] - rest) > limit:
                if previous is None:
                    raise MeasureError("sweep: the watched value is off at the first step from 0")
                edge = rest + math.copysign(limit, watched[index] - rest)
                fraction = (edge - watched[previous]) / (watched[index] - watched[previous])
                edges.append(float(moved[previous] + fraction * (moved[index] - moved[previous])))
                break
            previous = index
        else:
            if not ends:
                raise MeasureError(f"sweep: the watched value stays within {limit:g} of its rest value to the sweep's end")
            edges.append(float(moved[indices[-1]]))
    return tuple(edges)
