"""Thresholds, rest level and supply current of the detector bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import xomeasure as xm  # noqa: E402

FREQUENCY = 16e6
ENABLE = 1e-6
OFF_WINDOW = (0.45e-6, 0.95e-6)
REST_WINDOW = (6e-6, 14e-6)
RISING_RAMP = (14e-6, 56e-6)
FALLING_RAMP = (56e-6, 98e-6)
CYCLES_AROUND = 4
EDGE = 50e-9


def amplitude_at(t, xi, moment):
    """XI's amplitude about its mean, interpolated between the cycles around moment."""
    span = CYCLES_AROUND / FREQUENCY
    centres, amplitudes = xm.cycle_amplitudes(t, xi, moment - span, moment + span)
    return float(np.interp(moment, centres, amplitudes))


def lone_crossing(t, amp_ok, level, rising, window, label):
    crossings = xm.crossings(t, amp_ok, level, rising=rising)
    inside = crossings[(crossings > window[0]) & (crossings < window[1])]
    if inside.size != 1:
        raise xm.MeasureError(f"amp_ok {label} {inside.size} times in its ramp, not once")
    return float(inside[0])


def measure(path, vdd):
    data = xm.load_wrdata(path, ["xi", "amp_ok", "isup"])
    t, xi, amp_ok = data["t"], data["xi"], data["amp_ok"]
    if t[-1] < FALLING_RAMP[1] * (1 - 1e-6):
        raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {FALLING_RAMP[1]:.4g} s")

    # once enabled, amp_ok changes exactly twice: up on the rising ramp, down on the falling one
    level = vdd / 2
    rise = lone_crossing(t, amp_ok, level, True, RISING_RAMP, "rises")
    fall = lone_crossing(t, amp_ok, level, False, FALLING_RAMP, "falls")
    after = t > ENABLE
    edges = xm.crossings(t[after], amp_ok[after], level, True).size + xm.crossings(t[after], amp_ok[after], level, False).size
    if edges != 2:
        raise xm.MeasureError(f"amp_ok crosses vdd/2 {edges} times after enable, not twice")

    high = amp_ok[(t > rise + EDGE) & (t < fall - EDGE)]
    if high.size and high.min() < 0.9 * vdd:
        raise xm.MeasureError(f"amp_ok sags to {high.min():.3g} V while high")

    rest = np.abs(amp_ok[(t >= REST_WINDOW[0]) & (t <= REST_WINDOW[1])])
    if rest.size < 3:
        raise xm.MeasureError("too few points in the rest window")

    # currents over whole periods of the 2 MHz ripple
    supply = abs(xm.window_mean(t, data["isup"], *REST_WINDOW))
    off = abs(xm.window_mean(t, data["isup"], *OFF_WINDOW))
    return {
        "rise_mv": 1e3 * amplitude_at(t, xi, rise),
        "fall_mv": 1e3 * amplitude_at(t, xi, fall),
        "rest_amp_ok_mv": 1e3 * float(rest.max()),
        "supply_ua": 1e6 * supply,
        "off_na": 1e9 * off,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = measure(folder / "detect.txt", vdd)
    figures["hysteresis_mv"] = figures["rise_mv"] - figures["fall_mv"]
    for name in ("rise_mv", "fall_mv", "hysteresis_mv", "rest_amp_ok_mv", "supply_ua", "off_na"):
        xm.emit(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"detect_thresholds: {error}")
