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
RISING_RAMP = (14e-6, 36e-6)
FALLING_RAMP = (36e-6, 68e-6)
CYCLES_AROUND = 4
EDGE = 50e-9


def amplitude_at(t, xi, moment):
    """XI's amplitude about its mean, interpolated between the cycles around moment."""
    span = CYCLES_AROUND / FREQUENCY
    centres, amplitudes = xm.cycle_amplitudes(t, xi, moment - span, moment + span)
    return float(np.interp(moment, centres, amplitudes))


def edges(t, amp_ok, level, after):
    """amp_ok's crossings of level after a moment, as (time, rising) in time order."""
    rises = xm.crossings(t, amp_ok, level, rising=True)
    falls = xm.crossings(t, amp_ok, level, rising=False)
    found = [(float(x), True) for x in rises if x > after] + [(float(x), False) for x in falls if x > after]
    return sorted(found)


def measure(path, vdd):
    data = xm.load_wrdata(path, ["xi", "amp_ok", "isup"])
    t, xi, amp_ok = data["t"], data["xi"], data["amp_ok"]
    if t[-1] < FALLING_RAMP[1] * (1 - 1e-6):
        raise xm.MeasureError(f"{path} ends at {t[-1]:.4g} s, before {FALLING_RAMP[1]:.4g} s")

    # A sound detector changes twice once enabled, up on the rising ramp and down on the falling
    # one. One that chatters still gives figures: the highest amplitude at which amp_ok rose, the
    # lowest at which it fell, and the smallest drop from a rise to the fall after it, which is
    # the hysteresis that the chatter leaves.
    level = vdd / 2
    found = edges(t, amp_ok, level, ENABLE)
    rises = [at for at, rising in found if rising and RISING_RAMP[0] < at < FALLING_RAMP[1]]
    falls = [at for at, rising in found if not rising and RISING_RAMP[0] < at < FALLING_RAMP[1]]
    if not any(RISING_RAMP[0] < at < RISING_RAMP[1] for at in rises):
        raise xm.MeasureError("amp_ok never rises in its rising ramp")
    if not any(FALLING_RAMP[0] < at < FALLING_RAMP[1] for at in falls):
        raise xm.MeasureError("amp_ok never falls in its falling ramp")
    amplitude = {at: amplitude_at(t, xi, at) for at in rises + falls}
    drops = []
    for index, (at, rising) in enumerate(found):
        if rising and index + 1 < len(found) and at in amplitude and found[index + 1][0] in amplitude:
            drops.append(amplitude[at] - amplitude[found[index + 1][0]])
    if not drops:
        raise xm.MeasureError("amp_ok never falls after a rise within the ramps")

    rise, fall = rises[0], falls[-1]
    high = amp_ok[(t > rise + EDGE) & (t < fall - EDGE)]
    if len(found) == 2 and high.size and high.min() < 0.9 * vdd:
        raise xm.MeasureError(f"amp_ok sags to {high.min():.3g} V while high")

    rest = np.abs(amp_ok[(t >= REST_WINDOW[0]) & (t <= REST_WINDOW[1])])
    if rest.size < 3:
        raise xm.MeasureError("too few points in the rest window")

    # currents over whole periods of the 2 MHz ripple
    supply = abs(xm.window_mean(t, data["isup"], *REST_WINDOW))
    off = abs(xm.window_mean(t, data["isup"], *OFF_WINDOW))
    return {
        "rise_mv": 1e3 * max(amplitude[at] for at in rises),
        "fall_mv": 1e3 * min(amplitude[at] for at in falls),
        "hysteresis_mv": 1e3 * min(drops),
        "rest_amp_ok_mv": 1e3 * float(rest.max()),
        "supply_ua": 1e6 * supply,
        "off_na": 1e9 * off,
        "edges": len(found),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = measure(folder / "detect.txt", vdd)
    if figures["edges"] != 2:
        print(f"detect_thresholds: amp_ok crosses vdd/2 {figures['edges']} times after enable, not twice",
              file=sys.stderr)
    for name in ("rise_mv", "fall_mv", "hysteresis_mv", "rest_amp_ok_mv", "supply_ua", "off_na"):
        xm.emit(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"detect_thresholds: {error}")
