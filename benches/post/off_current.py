#!/usr/bin/env python3
"""Supply current of the IP held off by EN, once settled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import xomeasure as xm  # noqa: E402

# windows, s, after the 10 us supply ramp and the slicer's drain
EARLY = (40e-6, 55e-6)
LATE = (55e-6, 70e-6)

# a current that still moves between the windows has not settled, and gets no figure
SETTLED_SHARE = 0.10
SETTLED_FLOOR_A = 1e-9


def off_current(folder):
    """Mean supply current over the late window, in A, once it matches the early one."""
    data = xm.load_wrdata(folder / "offcurrent.txt", ["supply"])
    early = xm.window_mean(data["t"], data["supply"], *EARLY)
    late = xm.window_mean(data["t"], data["supply"], *LATE)
    if abs(late - early) > max(SETTLED_SHARE * abs(late), SETTLED_FLOOR_A):
        raise xm.MeasureError(f"the supply current moves from {early * 1e6:.4g} uA to {late * 1e6:.4g} uA: "
                              "not settled")
    return late


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    current = off_current(folder)
    if current < 0:
        print(f"off_current: the IP returns {-current * 1e6:.4g} uA to the supply", file=sys.stderr)
    xm.emit("off_current_ua", abs(current) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError) as error:
        sys.exit(f"off_current: {error}")
