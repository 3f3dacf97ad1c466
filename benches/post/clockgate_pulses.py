"""Shortest CLK pulses and runts over the clockgate bench's EN sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import xomeasure as xm  # noqa: E402

PERIOD = 62.5e-9
EDGE = 93.75e-9
RUNS = 41
NAMES = ["clk", "clk_raw", "en", "ready", "isup"]


def split_runs(data):
    """Cut appended runs apart where time starts again."""
    t = data["t"]
    starts = np.concatenate(([0], np.nonzero(np.diff(t) < 0)[0] + 1, [t.size]))
    return [{name: vector[a:b] for name, vector in data.items()} for a, b in zip(starts[:-1], starts[1:])]


def runts(v, low, high):
    """Excursions that leave one rail's band and come back without reaching the other's."""
    count = 0
    state = None
    left = False
    for value in v:
        if value <= low:
            if state == "low" and left:
                count += 1
            state, left = "low", False
        elif value >= high:
            if state == "high" and left:
                count += 1
            state, left = "high", False
        elif state is not None:
            left = True
    return count


def measure(run, vdd):
    t = run["t"]
    if t[-1] < EDGE + 2 * PERIOD:
        raise xm.MeasureError(f"a run ends at {t[-1]:.4g} s")

    # the preset must hold: ready high and CLK running until EN falls
    before = t < EDGE - 2e-9
    if run["ready"][before].min() < 0.9 * vdd:
        raise xm.MeasureError("ready was not high from the start")
    high, low = xm.pulse_widths(t, run["clk"], vdd / 2)
    for rising in (True, False):
        if xm.crossings(t[before], run["clk"][before], vdd / 2, rising=rising).size < 1:
            raise xm.MeasureError("CLK did not run before EN fell")

    # EN's fall against the clk_raw edge it straddles
    falls = xm.crossings(t, run["en"], vdd / 2, rising=False)
    rises = xm.crossings(t, run["clk_raw"], vdd / 2, rising=True)
    if falls.size != 1:
        raise xm.MeasureError(f"EN fell {falls.size} times")
    edge = rises[np.argmin(np.abs(rises - EDGE))]

    # the logic's own supply over one whole period before EN falls
    supply = abs(xm.window_mean(t, run["isup"], 1e-9, 1e-9 + PERIOD))

    # CLK must stop after EN falls
    if run["clk"][t > EDGE + 2 * PERIOD].max() > 0.1 * vdd:
        raise xm.MeasureError("CLK still runs two periods after EN fell")
    return high, low, runts(run["clk"], 0.1 * vdd, 0.9 * vdd), falls[0] - edge, supply


def figures(path, vdd):
    runs = split_runs(xm.load_wrdata(path, NAMES))
    if len(runs) != RUNS:
        raise xm.MeasureError(f"{len(runs)} runs, not {RUNS}")
    highs, lows, offsets, supplies = [], [], [], []
    count = 0
    for run in runs:
        high, low, runt, offset, supply = measure(run, vdd)
        supplies.append(supply)
        highs.append(high.min())
        if low.size:
            lows.append(low.min())
        count += runt
        offsets.append(offset)
    if not lows:
        raise xm.MeasureError("no whole low pulse on CLK")
    return {
        "shortest_high_pct": 100 * min(highs) / PERIOD,
        "shortest_low_pct": 100 * min(lows) / PERIOD,
        "shortest_pulse_pct": 100 * min(min(highs), min(lows)) / PERIOD,
        "runts": count,
        "earliest_en_fall_ns": min(offsets) * 1e9,
        "latest_en_fall_ns": max(offsets) * 1e9,
        "run_supply_ua": max(supplies) * 1e6,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder / "clockgate.txt", vdd).items():
        xm.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"clockgate_pulses: {error}")
