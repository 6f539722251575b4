import math

import numpy as np

from trim.measure import noise_rms

from .parameters import ModelError

LOW_HZ, HIGH_HZ = 1.0, 200e3   # the transistor noise bench's band
POINTS_PER_DECADE = 200


def _spectrum(frequency, values, grid, name):
    """A measured density moved onto the grid, linear in log-log."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise ModelError(f"noise spectrum {name} holds a density that is not positive")
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"noise spectrum {name} covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def group(measured, singles, pairs, weights):
    """Output density of ports that share devices: the sum over i, j of conj(w_i) w_j S_ij.

    Each pair's sum was measured, so the real part of a cross density is half the pair's excess over the two
    ports alone. The quadrature part is left out, which holds while the mirror lags stay a few degrees."""
    total = 0.0
    for i, first in enumerate(singles):
        total = total + abs(weights[i]) ** 2 * measured[first]
        for j in range(i + 1, len(singles)):
            cross = (measured[pairs[i, j]] - measured[first] - measured[singles[j]]) / 2
            total = total + 2 * (np.conj(weights[i]) * weights[j]).real * cross
    return total


def paths(model, codes):
    """Output noise density (A^2/Hz) by path at the codes, on a grid from LOW_HZ to HIGH_HZ."""
    p = model.p
    if p.noise_frequency_hz is None:
        raise ModelError("the parameters hold no noise run")
    decades = math.log10(HIGH_HZ / LOW_HZ)
    grid = LOW_HZ * 10 ** np.linspace(0, decades, int(decades * POINTS_PER_DECADE) + 1)
    names = ("xa", "za", "out", "ya", "xz", "xo", "zo", "xy", "zy", "oy", "zb", "yb", "bb")
    measured = {name: _spectrum(p.noise_frequency_hz, getattr(p, f"noise_{name}_amp2"), grid, name) for name in names}
    for name in ("offset_dac_amp2", "vag_volt2", "vagq_volt2"):
        measured[name] = _spectrum(p.noise_frequency_hz, getattr(p, f"noise_{name}"), grid, name)

    # WEIGHTS
    # A voltage at vagq moves A's X current by -1/Rx_A and, through the vag driver, B's X current; a current
    # out of A's Y flows into the tap's impedance.
    at_n, at_m = model.weights(grid, codes)
    loop, s = model.loop(codes), 2j * math.pi * grid
    vag = p.vag_ohm + s * p.vag_henry
    b_x = loop.h_b(s) / (loop.rx_b + vag)
    follow = model.vag_follow(s)
    quiet = at_n * (1 / loop.rx_a - b_x * follow) + (at_m * loop.h_a(s) + loop.output_copy(s)) / loop.rx_a
    tap = p.vagq_ohm / (1 + s * p.vagq_ohm * p.vagq_farad)

    # The vag driver follows vagq, so the measured vag noise holds the tap's noise too, which the vagq path
    # carries. The driver's own part is the rest, and it is clipped at zero where the two are equal.
    own = np.maximum(measured["vag_volt2"] - abs(follow) ** 2 * measured["vagq_volt2"], 0.0)
    conveyor_a = group(measured, ("xa", "za", "out", "ya"),
                       {(0, 1): "xz", (0, 2): "xo", (1, 2): "zo", (0, 3): "xy", (1, 3): "zy", (2, 3): "oy"},
                       (at_n, at_m, np.ones_like(at_n), quiet * tap))
    conveyor_b = group(measured, ("zb", "yb"), {(0, 1): "bb"}, (at_n, at_m))
    return grid, {
        "conveyor A and output copy": conveyor_a,
        "conveyor B": conveyor_b,
        "offset DAC": measured["offset_dac_amp2"],
        "vag": abs(at_n * b_x) ** 2 * own,
        "vagq": abs(quiet) ** 2 * measured["vagq_volt2"],
    }


def rms(grid, density):
    """RMS current (A) of a density in A^2/Hz over LOW_HZ to HIGH_HZ."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("an output noise density is negative or not a number")
    return noise_rms(grid, np.sqrt(density), LOW_HZ, HIGH_HZ)


def output_noise(model, codes):
    """Output noise (A rms) by path and in total."""
    grid, densities = paths(model, codes)
    figures = {name: rms(grid, density) for name, density in densities.items()}
    figures["total"] = rms(grid, sum(densities.values()))
    return figures
