"""CLK's pulses and the slicer's current through its drain, and its turn-off from a set enable flop."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import xomeasure as xm  # noqa: E402
from clockgate_pulses import runts, split_runs  # noqa: E402

PERIOD = 62.5e-9
EN_FALL = 250e-9
PHASES = 8
AMPLITUDE = 0.2
AMPLITUDE_TOLERANCE = 0.03
NAMES = ["clk", "clk_raw", "en", "ready", "slicer_on", "xi", "islicer"]

# pulses are read from two periods in, once the slicer runs
PULSES_FROM = 2 * PERIOD

# the slicer's output falls slowly as it turns off at ss_cold
SETTLE = 10e-9

# the slicer's current 1 us after EN falls, over two whole periods of XI
CURRENT_DELAY = 1e-6
CURRENT_WINDOW = 2 * PERIOD

# resting input: the current is read over the last microsecond and must match the one before
REST_STOP = 10e-6
REST_WINDOW = 1e-6
REST_SWING = 0.01
SETTLED_SHARE = 0.10
SETTLED_FLOOR_A = 1e-9


def rests_low(t, v, vdd, event, label):
    """Time of v's last fall below vdd/2 after event; it must stay under 10% of vdd from SETTLE later."""
    stop = xm.low_from(t, v, vdd / 2, event, t[-1])
    after = t > stop + SETTLE
    if not np.any(after) or v[after].max() > 0.1 * vdd:
        raise xm.MeasureError(f"{label} does not rest low after {stop:.4g} s")
    return stop


def supply_current(t, current, start, stop):
    """Mean current drawn from the slicer's supply over the window, as a magnitude."""
    mean = xm.window_mean(t, current, start, stop)
    if mean < 0:
        print(f"drain_pulses: the slicer returns {-mean * 1e6:.4g} uA to the supply", file=sys.stderr)
    return abs(mean)


def measure_phase(run, vdd):
    t = run["t"]
    falls = xm.crossings(t, run["en"], vdd / 2, rising=False)
    if falls.size != 1:
        raise xm.MeasureError(f"EN fell {falls.size} times")
    fall = falls[0]
    if t[-1] < fall + CURRENT_DELAY + CURRENT_WINDOW:
        raise xm.MeasureError(f"a run ends at {t[-1]:.4g} s, {t[-1] - fall:.4g} s after EN fell")

    # the preset must hold, and the pin carry its amplitude
    before = t < fall
    if run["ready"][before].min() < 0.9 * vdd:
        raise xm.MeasureError("ready was not high before EN fell")
    rises = xm.crossings(t, run["clk"], vdd / 2, rising=True)
    if np.count_nonzero((rises > PULSES_FROM) & (rises < fall)) < 2:
        raise xm.MeasureError("CLK did not run before EN fell")
    _, swing = xm.cycle_amplitudes(t, run["xi"], PULSES_FROM, t[-1])
    if abs(swing.mean() / AMPLITUDE - 1) > AMPLITUDE_TOLERANCE:
        raise xm.MeasureError(f"XI amplitude {swing.mean():.4g} V, not {AMPLITUDE:.4g} V")

    # whole pulses from the first edge on
    keep = t >= PULSES_FROM
    high, low = xm.pulse_widths(t[keep], run["clk"][keep], vdd / 2)
    if high.size < 2 or low.size < 2:
        raise xm.MeasureError("fewer than two whole CLK pulses each way")

    # the slicer must turn off and its clock rest low
    off = rests_low(t, run["slicer_on"], vdd, fall, "slicer_on")
    rests_low(t, run["clk_raw"], vdd, fall, "clk_raw")
    rests_low(t, run["clk"], vdd, fall, "CLK")

    start = fall + CURRENT_DELAY
    current = supply_current(t, run["islicer"], start, start + CURRENT_WINDOW)
    return high.min(), low.min(), runts(run["clk"][keep], 0.1 * vdd, 0.9 * vdd), off - fall, current


def measure_rest(data, vdd):
    t = data["t"]
    if t[-1] < REST_STOP * (1 - 1e-6):
        raise xm.MeasureError(f"the resting run ends at {t[-1]:.4g} s, before {REST_STOP:.4g} s")
    if data["en"].max() > 0.1 * vdd or data["ready"].max() > 0.1 * vdd:
        raise xm.MeasureError("EN or READY was not low throughout the resting run")
    if np.ptp(data["xi"]) > REST_SWING:
        raise xm.MeasureError(f"XI moves {np.ptp(data['xi']) * 1e3:.4g} mV in the resting run")
    if data["slicer_on"][0] < 0.9 * vdd:
        raise xm.MeasureError("slicer_on was not high at the start: the set enable flop did not hold")

    if data["slicer_on"][-1] > vdd / 2:
        raise xm.MeasureError(f"the slicer is still on at the end of the resting run, {t[-1]:.4g} s")
    off = rests_low(t, data["slicer_on"], vdd, t[0], "slicer_on")
    # from the operating point clk_raw may start between the rails and fall without
    # crossing vdd/2, so both clocks are held to rest low from the slicer's turn-off
    rests_low(t, data["clk_raw"], vdd, off, "clk_raw")
    rests_low(t, data["clk"], vdd, off, "CLK")
    if off > t[-1] - 2 * REST_WINDOW:
        raise xm.MeasureError(f"the slicer turns off at {off:.4g} s, too late to read its current")

    # CLK's pulses until the slicer is off, one already high at the start among them
    clk = data["clk"]
    rises = xm.crossings(t, clk, vdd / 2, rising=True)
    pulses = np.count_nonzero(rises < off) + (clk[0] > vdd / 2)

    early = supply_current(t, data["islicer"], t[-1] - 2 * REST_WINDOW, t[-1] - REST_WINDOW)
    late = supply_current(t, data["islicer"], t[-1] - REST_WINDOW, t[-1])
    if abs(late - early) > max(SETTLED_SHARE * late, SETTLED_FLOOR_A):
        raise xm.MeasureError(f"the slicer's current moves from {early * 1e6:.4g} uA to {late * 1e6:.4g} uA: "
                              "not settled")
    return off - t[0], int(pulses), late


def phase_figures(folder, vdd):
    runs = split_runs(xm.load_wrdata(folder / "drain_phases.txt", NAMES))
    if len(runs) != PHASES:
        raise xm.MeasureError(f"{len(runs)} runs, not {PHASES}")
    highs, lows, stops, currents = [], [], [], []
    count = 0
    for run in runs:
        high, low, runt, stop, current = measure_phase(run, vdd)
        highs.append(high)
        lows.append(low)
        count += runt
        stops.append(stop)
        currents.append(current)
    return {
        "shortest_high_pct": 100 * min(highs) / PERIOD,
        "shortest_low_pct": 100 * min(lows) / PERIOD,
        "shortest_pulse_pct": 100 * min(min(highs), min(lows)) / PERIOD,
        "runts": count,
        "latest_off_ns": max(stops) * 1e9,
        "drain_current_ua": max(currents) * 1e6,
    }


def rest_figures(folder, vdd):
    off, pulses, current = measure_rest(xm.load_wrdata(folder / "drain_rest.txt", NAMES), vdd)
    return {"rest_off_us": off * 1e6, "rest_pulses": pulses, "rest_current_ua": current * 1e6}


def figures(folder, vdd):
    result = phase_figures(folder, vdd)
    result.update(rest_figures(folder, vdd))
    result["off_current_ua"] = max(result["drain_current_ua"], result["rest_current_ua"])
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the phases' figures are printed even when the resting run gives none
    phases = phase_figures(folder, vdd)
    for name, value in phases.items():
        xm.emit(name, value)
    rest = rest_figures(folder, vdd)
    for name, value in rest.items():
        xm.emit(name, value)
    xm.emit("off_current_ua", max(phases["drain_current_ua"], rest["rest_current_ua"]))


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"drain_pulses: {error}")
