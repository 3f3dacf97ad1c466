"""Build-up of the oscillation from a long record: envelope, settling, frequency and clock validity."""

import math
from pathlib import Path

import numpy as np

from xomeasure import MeasureError, crossings, growth_rate, settle_time

# envelope blocks for the settling times and the plot file
BLOCK_CYCLES = 16

# small-signal growth, after the preset's kick to the bias, up to 1% of the end amplitude
SKIP_S = 2e-6
SMALL_SIGNAL = 0.01

# settling fit over the record's second half
FIT_FROM_S = 1e-3

# the end amplitude and the final frequency
END_CYCLES = 100
LAST_CYCLES = 1000

# clock qualification, in fractions of VDD, and validity
CLOCK_LOW = 0.1
CLOCK_HIGH = 0.9
CLOCK_WINDOW = 16
CLOCK_TOLERANCE = 100e-6
CLOCK_DUTY = (45.0, 55.0)


def read_raw(path, names):
    """Vectors of an ngspice binary rawfile of real data.

    names maps each key of the result to a vector name in the file; the time is always
    returned as 't'. A file whose data stops short of its own point count fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no rawfile {path}")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path} is not a binary rawfile")
    fields, variables = {}, []
    lines = head.decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            variables = [row.split()[1] for row in lines[number + 1:] if len(row.split()) >= 3]
            break
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if len(variables) != count or not variables or variables[0] != "time":
        raise MeasureError(f"{path}: {len(variables)} variables listed against a count of {count}")
    if points < 2 or len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a non-finite value")
    result = {"t": table[:, 0].copy()}
    for key, name in names.items():
        if name not in variables:
            raise MeasureError(f"{path} holds no vector {name}")
        result[key] = table[:, variables.index(name)].copy()
    if np.any(np.diff(result["t"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return result


def _vertices(t, v, index):
    """Extremes of the parabolas through each indexed sample and its two neighbours.

    Where the three samples do not bend the right way (an edge of the record, or a flat
    top), the sample itself is kept.
    """
    index = np.clip(index, 1, t.size - 2)
    t0, t1, t2 = t[index - 1], t[index], t[index + 1]
    v0, v1, v2 = v[index - 1], v[index], v[index + 1]
    slope01 = (v1 - v0) / (t1 - t0)
    slope12 = (v2 - v1) / (t2 - t1)
    curve = (slope12 - slope01) / (t2 - t0)
    with np.errstate(divide="ignore", invalid="ignore"):
        top = 0.5 * (t0 + t1) - slope01 / (2 * curve)
        value = v0 + slope01 * (top - t0) + curve * (top - t0) * (top - t1)
    good = (curve != 0) & (top >= t0) & (top <= t2) & np.isfinite(value)
    return np.where(good, value, v1)


def cycle_envelope(t, v):
    """Centre time and half peak-to-peak of each cycle between rising zero crossings.

    The same measure as xomeasure.cycle_amplitudes, for records of millions of points:
    each extreme is refined by a parabola, because the steps are too coarse for the
    highest sample to stand for the peak.
    """
    rise = crossings(t, v, 0.0, rising=True)
    if rise.size < 3:
        raise MeasureError("fewer than two whole cycles in the record")
    bounds = np.searchsorted(t, rise)
    highs, lows = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < 4:
            raise MeasureError(f"cycle at {t[start]:.4g} s has too few points")
        cycle = v[start:stop]
        highs.append(start + int(np.argmax(cycle)))
        lows.append(start + int(np.argmin(cycle)))
    highs, lows = np.array(highs), np.array(lows)

    # an extreme on a cycle's first or last sample is not refined across the crossing
    first, last = bounds[:-1], bounds[1:] - 1
    high = np.where((highs > first) & (highs < last), _vertices(t, v, highs), v[highs])
    low = np.where((lows > first) & (lows < last), _vertices(t, v, lows), v[lows])
    return 0.5 * (rise[:-1] + rise[1:]), 0.5 * (high - low)


def block_means(tc, amplitude, size=BLOCK_CYCLES):
    """Means over whole blocks of cycles; a partial block at the end is dropped."""
    blocks = tc.size // size
    if blocks < 1:
        raise MeasureError(f"fewer than {size} cycles")
    shape = (blocks, size)
    return tc[:blocks * size].reshape(shape).mean(axis=1), amplitude[:blocks * size].reshape(shape).mean(axis=1)


def small_signal_rate(tc, amplitude, t_from, ceiling):
    """Growth rate of the envelope from t_from until it first reaches ceiling, 1/s."""
    above = np.nonzero(amplitude >= ceiling)[0]
    end = above[0] if above.size else amplitude.size
    keep = np.arange(amplitude.size) < end
    keep &= tc >= t_from
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three cycles between {t_from:.4g} s and the ceiling")
    return growth_rate(tc[keep], amplitude[keep]), float(tc[keep][0]), float(tc[keep][-1])


def _settling_residual(t, amplitude, tau):
    basis = np.column_stack([np.ones_like(t), -np.exp(-(t - t[0]) / tau)])
    solution, _, _, _ = np.linalg.lstsq(basis, amplitude, rcond=None)
    residual = amplitude - basis @ solution
    return float(residual @ residual), solution


def fit_settling(t, amplitude):
    """Fit of amplitude = final - offset exp(-t / tau).

    For each tau the model is linear in final and offset, so tau alone is searched, on a
    log grid and then by golden section. Returns (final, offset, tau, rms), with offset
    referred to t = 0.
    """
    t = np.asarray(t, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t.size < 5:
        raise MeasureError("fewer than five points to fit")
    span = t[-1] - t[0]
    if not span > 0:
        raise MeasureError("fit window has no length")

    grid = np.geomspace(span / 200, span * 50, 241)
    errors = [_settling_residual(t, amplitude, tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise MeasureError(f"settling time constant at the edge of the search, {grid[best]:.3g} s")

    # golden section on log tau between the grid's neighbours
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if _settling_residual(t, amplitude, math.exp(inner_low))[0] < \
                _settling_residual(t, amplitude, math.exp(inner_high))[0]:
            high = inner_high
        else:
            low = inner_low
    tau = math.exp(0.5 * (low + high))
    error, (final, offset) = _settling_residual(t, amplitude, tau)
    return float(final), float(offset * math.exp(t[0] / tau)), tau, math.sqrt(error / t.size)


def reach_time(t, amplitude, final, fraction, offset, tau):
    """Time from which the envelope stays within 1 - fraction of final.

    Returns (time, extrapolated). Where the record ends outside the band, the time comes
    from the settling fit instead and is marked extrapolated.
    """
    tolerance = 1.0 - fraction
    inside = settle_time(t, amplitude, final, tolerance)
    if inside is not None:
        return inside, False
    if not offset > 0:
        raise MeasureError("the settling fit does not approach its final amplitude from below")
    return tau * math.log(offset / (tolerance * final)), True


def step_bias(t, frequency, t_start, t_stop):
    """Fractional slowing of a resonance at frequency by the trapezoidal rule over the steps in a window.

    Each step h lags the phase by (w h)^3 / 12, so the window's period grows by the
    time-weighted mean of (w h)^2 / 12.
    """
    steps = np.diff(t)
    keep = (t[:-1] >= t_start) & (t[1:] <= t_stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no steps between {t_start:.4g} and {t_stop:.4g} s")
    steps = steps[keep]
    w = 2 * math.pi * frequency
    return float(np.sum((w * steps) ** 2 * steps) / (12 * np.sum(steps)))


def clock_edges(t, v, vdd):
    """Rising and falling VDD/2 crossings of a clock that swings rail to rail.

    An edge counts only once the clock has passed from below CLOCK_LOW to above
    CLOCK_HIGH of VDD, or back, so a clock dithering about mid-rail gives none. Each
    edge is timed at the last VDD/2 crossing of its transition.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    state = np.zeros(t.size, dtype=int)
    state[v < CLOCK_LOW * vdd] = -1
    state[v > CLOCK_HIGH * vdd] = 1
    marked = np.nonzero(state)[0]
    if marked.size < 2:
        return np.array([]), np.array([])
    levels = state[marked]
    change = np.nonzero(levels[1:] != levels[:-1])[0]
    arrive = marked[change + 1]
    rising = levels[change + 1] > 0

    edges = {}
    for direction in (True, False):
        times = crossings(t, v, 0.5 * vdd, rising=direction)
        reach = t[arrive[rising == direction]]
        found = np.searchsorted(times, reach) - 1
        if np.any(found < 0):
            raise MeasureError("a clock transition without a VDD/2 crossing")
        edges[direction] = times[found]
    return edges[True], edges[False]


def clock_cycles(rises, falls):
    """Start, period and duty cycle (%) of each whole cycle between qualified rising edges."""
    if rises.size < 2:
        raise MeasureError("fewer than two qualified rising edges")
    starts, stops = rises[:-1], rises[1:]
    index = np.searchsorted(falls, starts)
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= stops):
        raise MeasureError("a clock cycle without a falling edge")
    periods = stops - starts
    return starts, periods, 100.0 * (falls[index] - starts) / periods


def clock_valid_time(rises, falls, final_period, window=16, tolerance=100e-6, duty=(45.0, 55.0)):
    """Time from which every mean period over window cycles lies within tolerance of
    final_period and every duty cycle within duty; None when the record's last cycles fail."""
    starts, periods, duties = clock_cycles(rises, falls)
    if periods.size < window:
        raise MeasureError(f"fewer than {window} clock cycles")
    means = (rises[window:] - rises[:-window]) / window
    bad = list(np.nonzero(np.abs(means / final_period - 1) > tolerance)[0])
    bad += list(np.nonzero((duties < duty[0]) | (duties > duty[1]))[0])
    if not bad:
        return float(rises[0])
    first_good = max(bad) + 1
    if first_good + window >= rises.size:
        return None
    return float(rises[first_good])


def ready_times(t, amp_ok, ready, clk, vdd, clock_valid):
    """First rises of amp_ok, READY and CLK (us), and READY's margin over the time the slicer's
    clock is valid; READY before that time fails."""
    times = {}
    for name, v in (("amp_ok_us", amp_ok), ("ready_us", ready), ("clk_first_us", clk)):
        rises = crossings(t, v, 0.5 * vdd, rising=True)
        if not rises.size:
            raise MeasureError(f"{name[:-3]} never rises")
        times[name] = 1e6 * float(rises[0])
    times["ready_margin_us"] = times["ready_us"] - 1e6 * clock_valid
    if times["ready_margin_us"] < 0:
        raise MeasureError(f"READY rises {-times['ready_margin_us']:.3g} us before the clock is valid")
    if times["clk_first_us"] < times["ready_us"]:
        raise MeasureError("CLK pulses before READY rises")
    return times


def write_envelope(path, tc, amplitude):
    """Plot file of the envelope in block means: time in us, motional amplitude in mA."""
    tb, ab = block_means(tc, amplitude)
    rows = "".join(f"{1e6 * time:.4f},{1e3 * value:.6g}\n" for time, value in zip(tb, ab))
    Path(path).write_text("time_us,motional_ma\n" + rows)
    return tb.size


def measure(t, im, clk, vdd, rm, lm, reference_hz, log=None, fit_from=FIT_FROM_S):
    """Figures of a build-up record, in the order they are printed; the settling fit runs from fit_from."""
    say = log or (lambda text: None)
    tc, amplitude = cycle_envelope(t, im)
    # the first crossings come from the preset's step, so the median of a block is taken
    figures = {"start_motional_ua": 1e6 * float(np.median(amplitude[:BLOCK_CYCLES]))}

    end = float(np.mean(amplitude[-END_CYCLES:]))
    rate, first, last = small_signal_rate(tc, amplitude, SKIP_S, SMALL_SIGNAL * end)
    middle = 0.5 * (first + last)
    halves = [small_signal_rate(tc[part], amplitude[part], first, SMALL_SIGNAL * end)[0]
              for part in (tc <= middle, tc > middle)]
    say(f"small signal from {1e6 * first:.1f} to {1e6 * last:.1f} us; "
        f"halves {halves[0]:.5g} and {halves[1]:.5g} 1/s")
    figures["growth_rate_per_s"] = rate
    figures["rneg_ohm"] = 2 * lm * rate + rm

    tb, ab = block_means(tc, amplitude)
    fitted = tb >= fit_from
    final, offset, tau, rms = fit_settling(tb[fitted], ab[fitted])
    say(f"settling fit from {1e6 * fit_from:.0f} us: {1e3 * final:.6g} mA, tau {1e6 * tau:.4g} us")
    late = tb >= 0.5 * (fit_from + t[-1])
    try:
        check = fit_settling(tb[late], ab[late])
        say(f"settling fit over the second half of that: {1e3 * check[0]:.6g} mA, tau {1e6 * check[2]:.4g} us")
    except MeasureError as error:
        say(f"settling fit over the second half of that: {error}")
    figures["end_motional_ma"] = 1e3 * end
    figures["final_motional_ma"] = 1e3 * final
    figures["settling_tau_us"] = 1e6 * tau
    figures["fit_rms_pct"] = 100 * rms / final
    figures["end_short_pct"] = 100 * (final - end) / final
    for fraction in (0.9, 0.99):
        time, extrapolated = reach_time(tb, ab, final, fraction, offset, tau)
        name = f"t{round(100 * fraction)}{'_extrapolated' if extrapolated else ''}_us"
        figures[name] = 1e6 * time

    rises, falls = clock_edges(t, clk, vdd)
    if rises.size <= LAST_CYCLES + CLOCK_WINDOW:
        raise MeasureError(f"{rises.size} qualified clock edges, too few to judge")
    start, stop = rises[-1 - LAST_CYCLES], rises[-1]
    clock = LAST_CYCLES / (stop - start)
    zeros = crossings(t, im, 0.0, rising=True)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    motional = (zeros.size - 1) / (zeros[-1] - zeros[0])
    bias = step_bias(t, clock, start, stop)
    figures["freq_error_ppm"] = 1e6 * (clock / reference_hz - 1)
    figures["step_bias_ppm"] = 1e6 * bias
    figures["freq_error_corrected_ppm"] = 1e6 * (clock / (1 - bias) / reference_hz - 1)
    figures["clk_follow_ppm"] = 1e6 * (clock / motional - 1)

    valid = clock_valid_time(rises, falls, 1 / clock, CLOCK_WINDOW, CLOCK_TOLERANCE, CLOCK_DUTY)
    if valid is None:
        raise MeasureError("CLK is not valid over the record's last cycles")
    say(f"first qualified CLK edge at {1e6 * rises[0]:.2f} us; {rises.size} rising edges")
    figures["clk_valid_us"] = 1e6 * valid
    figures["first_edge_us"] = 1e6 * rises[0]
    return figures, (tc, amplitude)
