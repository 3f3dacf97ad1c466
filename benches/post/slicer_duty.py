"""Duty cycle of the slicer bench's clock at each input amplitude."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import xomeasure as xm  # noqa: E402

FREQUENCY = 16e6
AMPLITUDES_MV = (200, 500, 1000)
CYCLES = 32
MEASURED_CYCLES = 20
AMPLITUDE_TOLERANCE = 0.03


def measure(path, amplitude, vdd):
    data = xm.load_wrdata(path, ["xi", "clk", "isup"])
    t = data["t"]
    stop = CYCLES / FREQUENCY
    start = stop - MEASURED_CYCLES / FREQUENCY
    if t[-1] < stop * (1 - 1e-6):
        raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {stop:.4g} s")
    stop = min(stop, t[-1])

    # the pin must carry the amplitude the figure is named after
    _, swing = xm.cycle_amplitudes(t, data["xi"], start, stop)
    error = abs(swing.mean() / amplitude - 1)
    if error > AMPLITUDE_TOLERANCE:
        raise xm.MeasureError(f"{path}: XI amplitude {swing.mean():.4g} V, not {amplitude:.4g} V")

    low, high = data["clk"][t >= start].min(), data["clk"][t >= start].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise xm.MeasureError(f"{path}: CLK swings only {low:.3g} to {high:.3g} V")

    duty = xm.duty_pct(t, data["clk"], vdd / 2, start, stop)
    supply = abs(xm.window_mean(t, data["isup"], start, stop))
    return duty, supply


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for millivolts in AMPLITUDES_MV:
        duty, supply = measure(folder / f"slicer_{millivolts}mv.txt", millivolts / 1000, vdd)
        xm.emit(f"duty_{millivolts}mv_pct", duty)
        xm.emit(f"supply_{millivolts}mv_ua", supply * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"slicer_duty: {error}")
