"""Phase-noise floor of a sliced sine from small-signal noise densities."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# the device densities must add up to ngspice's own total within this share
SUM_TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name.

    The first column must be the frequency. wrdata repeats a name for the scale and for the
    two halves of a complex vector, so a repeated name is kept once if its data are the same.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no data file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path} holds no data")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path}: the first column is not the frequency")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise NoiseError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a non-finite value")

    columns = {}
    for index, name in enumerate(names):
        if name in columns:
            if not np.array_equal(columns[name], data[:, index]):
                raise NoiseError(f"{path}: two different columns named {name}")
            continue
        columns[name] = data[:, index]
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise")
    return columns


def column(columns, name):
    if name not in columns:
        raise NoiseError(f"no vector {name}")
    return columns[name]


def device_densities(columns):
    """Each noisy device's output density in V/sqrt(Hz), keyed by (kind, instance path, device).

    ngspice names a device's total onoise.m.PATH.DEVICE or onoise_r.PATH.DEVICE, a top-level
    one onoise_NAME, and its sources (id, 1overf, thermal) with a further .SOURCE or _SOURCE,
    so a vector whose name extends another's is a source and is left out.
    """
    noisy = {name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"}
    found = {}
    for name in noisy:
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len("onoise")]
        if any(name[:index] in noisy for index in cuts):
            continue
        parts = name[len("onoise"):].lstrip("._").split(".")
        if len(parts) == 1:
            key = ("", (), parts[0])
        else:
            key = (parts[0], tuple(parts[1:-1]), parts[-1])
        found[key] = columns[name]
    if not found:
        raise NoiseError("no device noise in the table; was the noise run given a summary interval?")
    return found


def group_densities(columns, classify):
    """Output density in V^2/Hz of each group that classify(kind, path, device) names.

    The groups must add up to onoise_spectrum squared, so a device that the parser missed
    or counted twice is caught.
    """
    total = column(columns, "onoise_spectrum") ** 2
    groups = {}
    for (kind, path, device), density in device_densities(columns).items():
        group = classify(kind, path, device)
        groups[group] = groups.get(group, 0.0) + density ** 2
    summed = sum(groups.values())
    worst = float(np.max(np.abs(summed - total) / total))
    if worst > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {100 * worst:.2g}% off the total noise")
    return groups


def sideband_mean(frequency, values, carrier, offset):
    """Mean of values at carrier - offset and carrier + offset, interpolated linearly."""
    sides = np.array([carrier - offset, carrier + offset])
    if sides[0] < frequency[0] or sides[1] > frequency[-1]:
        raise NoiseError(f"{carrier:.6g} +- {offset:.6g} Hz lies outside the sweep "
                         f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.mean(np.interp(sides, frequency, values)))


def log_interpolate(frequency, density, points):
    """density (positive) at points inside the sweep, interpolated on log-log axes."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if np.any(points < frequency[0]) or np.any(points > frequency[-1]):
        raise NoiseError(f"a point lies outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    if np.any(density <= 0):
        raise NoiseError("a density is not positive")
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def harmonic_sum(frequency, density, carrier, multiples):
    """Sum of density at the given multiples of the carrier that lie inside the sweep, and their count."""
    points = [multiple * carrier for multiple in multiples if multiple * carrier <= frequency[-1]]
    if not points:
        return 0.0, 0
    return float(np.sum(log_interpolate(frequency, density, points))), len(points)


def edge_amplitudes(t, v, frequency, t_start, t_stop):
    """Equivalent amplitudes |dv/dt| / (2 pi f) at the rising edges, the falling edges and both.

    The level is the window's mean. Each edge's slope is the chord across its crossing, and the
    amplitudes average 1 / slope^2, the way the noise at each crossing adds up.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise NoiseError("the waveform needs matching time and value vectors")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise NoiseError("the waveform holds a non-finite value")
    keep = (t >= t_start) & (t <= t_stop)
    t, v = t[keep], v[keep]
    if t.size < 3 or t[-1] - t[0] <= 0:
        raise NoiseError(f"too few points between {t_start:.4g} and {t_stop:.4g} s")

    level = np.trapezoid(v, t) / (t[-1] - t[0])
    above = v >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    slopes = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size < 2 or falling.size < 2:
        raise NoiseError("fewer than two rising and two falling crossings in the window")

    omega = 2 * math.pi * frequency

    def amplitude(edges):
        return float(1 / (omega * np.sqrt(np.mean(1 / edges ** 2))))

    return amplitude(rising), amplitude(falling), amplitude(np.concatenate([rising, falling]))


def floor_dbc(density, amplitude):
    """L(f) in dBc/Hz of white noise of one-sided density (V^2/Hz) added to a sine of peak amplitude.

    The noise at each sideband puts half its power into the phase, and the two sidebands are
    independent, so S_phi = 2 S / A^2 and L = S_phi / 2 = S / A^2.
    """
    if not density > 0 or not amplitude > 0:
        raise NoiseError(f"density {density} and amplitude {amplitude} must be positive")
    return 10 * math.log10(density / amplitude ** 2)


def jitter_density(density, amplitude, frequency):
    """One-sided density of the edges' time error in s/sqrt(Hz), sqrt(2 L) / (2 pi f)."""
    if not density > 0 or not amplitude > 0 or not frequency > 0:
        raise NoiseError("density, amplitude and frequency must be positive")
    return math.sqrt(2 * density) / (2 * math.pi * frequency * amplitude)


def thermal_density(resistance, celsius):
    """sqrt(4 k T R) in V/sqrt(Hz)."""
    if not resistance > 0:
        raise NoiseError(f"resistance {resistance}")
    return math.sqrt(4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * resistance)
