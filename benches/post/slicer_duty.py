"""Duty cycle of the slicer benches' clock at each input amplitude.

Arguments name the runs as PREFIX_NNNmv; without them, the slicer bench's
three runs are read.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import xomeasure as xm  # noqa: E402

FREQUENCY = 16e6
AMPLITUDES_MV = (200, 500, 1000)
CYCLES = 32
MEASURED_CYCLES = 20
AMPLITUDE_TOLERANCE = 0.03

# under 2 MHz of supply ripple the duty cycle is read over whole ripple
# periods, 24 clock periods from cycle 32 of a run of 57.6 cycles
RIPPLE_START_CYCLES = 32
RIPPLE_PERIODS = 24
RUN = re.compile(r"^(?P<prefix>[a-z_]+)_(?P<millivolts>\d+)mv$")


def measure(path, amplitude, vdd, periods=None):
    data = xm.load_wrdata(path, ["xi", "clk", "isup"])
    t = data["t"]
    if periods is None:
        stop = CYCLES / FREQUENCY
        start = stop - MEASURED_CYCLES / FREQUENCY
        if t[-1] < stop * (1 - 1e-6):
            raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {stop:.4g} s")
        stop = min(stop, t[-1])
    else:
        start = RIPPLE_START_CYCLES / FREQUENCY
        if t[-1] < start:
            raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {start:.4g} s")

    low, high = data["clk"][t >= start].min(), data["clk"][t >= start].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise xm.MeasureError(f"{path}: CLK swings only {low:.3g} to {high:.3g} V")

    if periods is not None:
        # exactly this many clock periods from the first rising edge
        rise = xm.crossings(t, data["clk"], vdd / 2, rising=True)
        rise = rise[rise >= start]
        if rise.size < periods + 1:
            raise xm.MeasureError(f"{path}: {rise.size} rising edges after {start:.4g} s, need {periods + 1}")
        margin = 0.25 / FREQUENCY
        start, stop = rise[0] - margin, rise[periods] + margin
        if stop > t[-1]:
            raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {stop:.4g} s")

    # the pin must carry the amplitude the figure is named after
    _, swing = xm.cycle_amplitudes(t, data["xi"], start, stop)
    error = abs(swing.mean() / amplitude - 1)
    if error > AMPLITUDE_TOLERANCE:
        raise xm.MeasureError(f"{path}: XI amplitude {swing.mean():.4g} V, not {amplitude:.4g} V")

    duty = xm.duty_pct(t, data["clk"], vdd / 2, start, stop)
    supply = abs(xm.window_mean(t, data["isup"], start, stop))
    return duty, supply


def runs(arguments):
    names = arguments or [f"slicer_{millivolts}mv" for millivolts in AMPLITUDES_MV]
    parsed = []
    for name in names:
        match = RUN.match(name)
        if not match:
            raise ValueError(f"run name {name!r} is not PREFIX_NNNmv")
        parsed.append((name, int(match["millivolts"]), match["prefix"] == "ripple"))
    return parsed


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, millivolts, ripple in runs(arguments):
        periods = RIPPLE_PERIODS if ripple else None
        duty, supply = measure(folder / f"{name}.txt", millivolts / 1000, vdd, periods)
        xm.emit(f"duty_{millivolts}mv_pct", duty)
        xm.emit(f"supply_{millivolts}mv_ua", supply * 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"slicer_duty: {error}")
