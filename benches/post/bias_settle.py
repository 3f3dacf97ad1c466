"""Settling error of a reference or core current against a running copy in the same deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import xomeasure as xm  # noqa: E402

# bench: (data file, start of the measured window in s)
WINDOWS = {
    "refstart": ("refstart.txt", 1.02e-3),
    "startup": ("startup.txt", 20e-6),
    "powerdown": ("powerdown.txt", 12e-6),
    "ramp": ("ramp.txt", 20e-6),
}

# settle times of a restart count from EN's rise, s
ORIGINS = {"powerdown": 2e-6, "ramp": 10e-6}

# benches with a figure from each of several windows, named after the window
GROUPS = {"restart": ("powerdown", "ramp")}

# a running copy below this never started, and no figure is given against it
LEAST_RUNNING_A = 20e-6

# band of the settle time
TOLERANCE = 0.10


def settle(folder, bench):
    """Largest error from the window's start, in %, and the time from which the
    current stays within TOLERANCE of the running copy, in s (None if never)."""
    name, t_from = WINDOWS[bench]
    data = xm.load_wrdata(folder / name, ["ramped", "running"])
    t = data["t"]
    if t[-1] <= t_from:
        raise xm.MeasureError(f"{name} ends at {t[-1]:.4g} s, before {t_from:.4g} s")
    running = xm.window_mean(t, abs(data["running"]), t_from, t[-1])
    if running < LEAST_RUNNING_A:
        raise xm.MeasureError(f"the running copy carries only {running:.3g} A")
    ramped = abs(data["ramped"])
    error = xm.settle_error_pct(t, ramped, running, t_from)
    return error, xm.settle_time(t, ramped, running, TOLERANCE)


def report(folder, bench, prefix=""):
    error, time = settle(folder, bench)
    xm.emit(f"{prefix}settle_error_pct", error)

    # a current that never settles has no settle time, and its error says so
    if time is None:
        print(f"bias_settle: the current is not within {TOLERANCE:.0%} at the end of {bench}", file=sys.stderr)
    else:
        xm.emit(f"{prefix}settle_time_us", (time - ORIGINS.get(bench, 0.0)) * 1e6)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in {**WINDOWS, **GROUPS}:
        sys.exit(f"usage: bias_settle.py {'|'.join([*WINDOWS, *GROUPS])}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = sys.argv[1]
    if bench in GROUPS:
        for window in GROUPS[bench]:
            report(folder, window, f"{window}_")
    else:
        report(folder, bench)


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"bias_settle: {error}")
