#!/usr/bin/env python3
"""Figures of the quiescent core current: linereg and ripple."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import xomeasure as xm  # noqa: E402

# windows, s
LOW = (35e-6, 40e-6)
HIGH = (65e-6, 70e-6)
RIPPLE = (45e-6, 50e-6)
RUNNING_TOLERANCE = 0.10


def running_current(folder):
    path = folder / "running.txt"
    if not path.is_file():
        raise xm.MeasureError(f"no {path}")
    try:
        return float(path.read_text().split()[0])
    except (ValueError, IndexError):
        raise xm.MeasureError(f"{path} holds no number") from None


def check_running(measured, running, where):
    """A dead or wrong bias must give no figure, rather than a flat current that passes."""
    if abs(measured - running) > RUNNING_TOLERANCE * abs(running):
        raise xm.MeasureError(f"core current {measured * 1e6:.2f} uA {where} is not within "
                              f"{RUNNING_TOLERANCE:.0%} of the running point {running * 1e6:.2f} uA")


def linereg(folder):
    data = xm.load_wrdata(folder / "core.dat", ["icore"])
    low = xm.window_mean(data["t"], data["icore"], *LOW)
    high = xm.window_mean(data["t"], data["icore"], *HIGH)
    check_running(low, running_current(folder), "at 1.62 V")
    xm.emit("current_low_ua", low * 1e6)
    xm.emit("current_high_ua", high * 1e6)
    xm.emit("current_change_pct", 100 * abs(high - low) / abs(low))


def ripple(folder):
    data = xm.load_wrdata(folder / "core.dat", ["icore"])
    mean = xm.window_mean(data["t"], data["icore"], *RIPPLE)
    check_running(mean, running_current(folder), "under ripple")
    xm.emit("ripple_pct", xm.ripple_pct(data["t"], data["icore"], *RIPPLE))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("linereg", "ripple"):
        sys.exit("usage: quiescent.py linereg|ripple")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"linereg": linereg, "ripple": ripple}[sys.argv[1]](folder)
    except xm.MeasureError as error:
        sys.exit(f"quiescent: {error}")


if __name__ == "__main__":
    main()
