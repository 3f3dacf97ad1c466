"""Waveform measurements for the xo16m benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _arrays(*vectors, least=2):
    out = []
    for vector in vectors:
        array = np.asarray(vector, dtype=float)
        if array.ndim != 1 or array.size < least:
            raise MeasureError(f"need at least {least} points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("input holds a non-finite value")
        out.append(array)
    if len({a.size for a in out}) != 1:
        raise MeasureError("vectors differ in length")
    return out


def _window(t, v, t_start, t_stop):
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start} to {t_stop} lies outside the record {t[0]} to {t[-1]}")
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few points in the window")
    return t[keep], v[keep]


def load_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors (columns t, v1, t, v2, ...)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns in every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")
    result = {"t": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _arrays(t, v)
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def duty_pct(t, v, level, t_start, t_stop):
    """High time over whole periods between rising crossings, in %."""
    t, v = _arrays(t, v)
    t, v = _window(t, v, t_start, t_stop)
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    if rise.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    high = 0.0
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"period at {start:.4g} s has {inside.size} falling crossings")
        high += inside[0] - start
    return 100.0 * high / (rise[-1] - rise[0])


def pulse_widths(t, v, level):
    """Widths of v's whole high pulses and whole low gaps about level, in s: (high, low)."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    edges = sorted([(time, True) for time in rise] + [(time, False) for time in fall])
    high, low = [], []
    for (start, rising), (stop, next_rising) in zip(edges[:-1], edges[1:]):
        if rising == next_rising:
            raise MeasureError(f"two {'rising' if rising else 'falling'} crossings in a row at {start:.4g} s")
        (high if rising else low).append(stop - start)
    return np.array(high), np.array(low)


def edges_per_cycle(t, reference, reference_level, clock, clock_level, t_start, t_stop):
    """Rising edges of clock within each cycle of reference. The cycles are bounded half a period
    away from the clock edges' mean phase, so edges near the reference's crossings count once."""
    t, reference, clock = _arrays(t, reference, clock)
    _window(t, reference, t_start, t_stop)
    starts = crossings(t, reference, reference_level, rising=True)
    starts = starts[(starts >= t_start) & (starts <= t_stop)]
    if starts.size < 3:
        raise MeasureError("fewer than two cycles of the reference in the window")
    period = float(np.median(np.diff(starts)))
    edges = crossings(t, clock, clock_level, rising=True)
    inside = edges[(edges >= starts[0]) & (edges < starts[-1])]
    if inside.size:
        index = np.searchsorted(starts, inside, side="right") - 1
        phase = (inside - starts[index]) / np.diff(starts)[index]
        mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
        starts = starts + ((mean + 0.5) % 1.0) * period
    # a cycle moved past the window's end would miss its edge
    starts = starts[starts <= t_stop]
    if starts.size < 2:
        raise MeasureError("no whole cycle of the reference in the window")
    return np.array([np.count_nonzero((edges >= a) & (edges < b)) for a, b in zip(starts[:-1], starts[1:])])


def low_from(t, v, level, event, until):
    """Time after event from which v stays below level up to until; until itself must be low."""
    t, v = _arrays(t, v)
    if not until > event or until > t[-1]:
        raise MeasureError(f"window {event} to {until} lies outside the record's end {t[-1]}")
    if np.interp(until, t, v) >= level:
        raise MeasureError(f"still high at {until:.6g} s")
    fall = crossings(t, v, level, rising=False)
    fall = fall[(fall > event) & (fall <= until)]
    return float(fall[-1]) if fall.size else float(event)


def frequency_hz(t, v, level, t_start, t_stop):
    """Mean frequency from the first to the last rising crossing in the window."""
    t, v = _arrays(t, v)
    t, v = _window(t, v, t_start, t_stop)
    rise = crossings(t, v, level, rising=True)
    if rise.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    return (rise.size - 1) / (rise[-1] - rise[0])


def fitted_frequency_hz(t, v, level, t_start, t_stop):
    """Frequency from a least-squares line through the rising crossings in the window
    against their count, so that an error in the time of each crossing averages out."""
    t, v = _arrays(t, v)
    t, v = _window(t, v, t_start, t_stop)
    rise = crossings(t, v, level, rising=True)
    if rise.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    period, _ = np.polyfit(np.arange(rise.size), rise, 1)
    return float(1.0 / period)


def cycle_amplitudes(t, v, t_start, t_stop):
    """Half peak-to-peak of each cycle between rising crossings of the mean."""
    t, v = _arrays(t, v)
    t, v = _window(t, v, t_start, t_stop)
    rise = crossings(t, v, float(np.mean(v)), rising=True)
    if rise.size < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    centres, amplitudes = [], []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"cycle at {start:.4g} s has too few points")
        cycle = v[inside]
        centres.append(0.5 * (start + stop))
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(centres), np.array(amplitudes)


def growth_rate(tc, amp):
    """Least-squares slope of ln(amp) against time, 1/s (negative for decay)."""
    tc, amp = _arrays(tc, amp, least=3)
    if np.any(amp <= 0):
        raise MeasureError("an amplitude is not positive")
    slope, _ = np.polyfit(tc - tc[0], np.log(amp), 1)
    return float(slope)


def drift_pct(tc, amp):
    """Change of the straight-line fit of the envelope over the window, in % of its mean."""
    tc, amp = _arrays(tc, amp, least=3)
    slope, _ = np.polyfit(tc - tc[0], amp, 1)
    mean = float(np.mean(amp))
    if mean == 0:
        raise MeasureError("envelope mean is zero")
    return float(100.0 * slope * (tc[-1] - tc[0]) / abs(mean))


def settle_error_pct(t, x, reference, t_from):
    """Largest |x - reference| / |reference| over t >= t_from, in %."""
    t, x = _arrays(t, x)
    if not math.isfinite(reference) or reference == 0:
        raise MeasureError(f"reference {reference} is zero or not finite")
    if t_from < t[0] or t_from >= t[-1]:
        raise MeasureError(f"t_from {t_from} lies outside the record {t[0]} to {t[-1]}")
    tail = x[t >= t_from]
    return float(100.0 * np.max(np.abs(tail - reference)) / abs(reference))


def settle_time(t, x, reference, tolerance):
    """Time from which |x - reference| stays within tolerance |reference|, interpolated.

    Returns None when the last point still lies outside the band.
    """
    t, x = _arrays(t, x)
    if not math.isfinite(reference) or reference == 0:
        raise MeasureError(f"reference {reference} is zero or not finite")
    excess = np.abs(x - reference) / abs(reference) - tolerance
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        return None

    # the band edge lies between the last point outside and the next one
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))


def record_window(t, t_start, t_stop, slack, label="record"):
    """The window t_start to t_stop clipped to the record's times, which must hold it within slack."""
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise MeasureError(f"{label} {t[0]:.4g} to {t[-1]:.4g} s does not hold {t_start:.4g} to {t_stop:.4g} s")
    return max(t_start, t[0]), min(t_stop, t[-1])


def window_mean(t, x, t_start, t_stop):
    """Time average over the window (trapezoidal, so uneven steps weigh right)."""
    t, x = _arrays(t, x)
    t, x = _window(t, x, t_start, t_stop)
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def ripple_pct(t, x, t_start, t_stop):
    """Peak-to-peak over |mean| in the window, in %."""
    t, x = _arrays(t, x)
    t, x = _window(t, x, t_start, t_stop)
    mean = float(np.mean(x))
    if mean == 0:
        raise MeasureError("mean is zero")
    return float(100.0 * (x.max() - x.min()) / abs(mean))


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
