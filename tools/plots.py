#!/usr/bin/env python3
"""The datasheet's plots, from the runs' data in build/.

usage: plots.py --ci ROOT [--out doc]
  ROOT is a project tree whose `signoff run signoff/xo16m.toml` left build/signoff/xo16m
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "build" / "sweeps"
RECORDS = ROOT / "build" / "records"
SWEEP_CORNERS = ["tt_typ", "ss_typ", "ff_typ", "sf_typ", "fs_typ", "tt_rc_high", "tt_rc_low"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot"]
WHERE = re.compile(r"^(\w+) temp=([-0-9.]+)$")


class PlotError(Exception):
    pass


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def rneg_sweep(corner):
    """Temperatures and rneg of one process corner's sweep, in temperature order."""
    points = []
    for row in read_csv(SWEEPS / corner / "spec" / "values.csv"):
        if row["row"] != "neg_resistance":
            continue
        match = WHERE.match(row["where"])
        if not match or match.group(1) != corner:
            raise PlotError(f"{corner}: unexpected place {row['where']}")
        points.append((float(match.group(2)), float(row["value"])))
    if len(points) < 2:
        raise PlotError(f"{corner}: fewer than two temperatures")
    points.sort()
    return [p[0] for p in points], [p[1] for p in points]


def envelope(path):
    rows = read_csv(path)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return [float(r["time_us"]) for r in rows], [float(r["motional_ma"]) for r in rows]


def ci_values(ci, row):
    """Values of one row of a CI run at each corner, mismatch samples left out."""
    found = {}
    for entry in read_csv(Path(ci) / "build" / "signoff" / "xo16m" / "spec" / "values.csv"):
        if entry["row"] == row and entry["where"] in CORNERS:
            found[entry["where"]] = float(entry["value"])
    return found


def printed(path, name):
    try:
        values = records.figures(path)
    except records.RecordError as error:
        raise PlotError(str(error)) from None
    if name not in values:
        raise PlotError(f"{path} prints no {name}")
    return values[name]


def plot_rneg(out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in SWEEP_CORNERS:
        temps, values = rneg_sweep(corner)
        axes.plot(temps, values, marker="o", markersize=3, label=corner.replace("_typ", "").replace("_", " "))
    axes.axhline(300, color="red", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("negative resistance (ohm)")
    axes.set_title("Rneg at 16 MHz, 1.8 V, extracted core, reference and source")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "rneg-temperature.png")
    plt.close(figure)


def plot_envelope(out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        time, amplitude = envelope(RECORDS / "model" / f"records-{corner}" / "spec" / "records" / corner / "envelope.csv")
        axes.semilogy([t / 1e3 for t in time], amplitude, linewidth=1, label=f"model, {corner}")
    time, amplitude = envelope(RECORDS / "xo16m" / "spec" / "xrecord" / "tt" / "envelope.csv")
    axes.semilogy([t / 1e3 for t in time], amplitude, color="black", linewidth=2, label="transistors, tt, from 0.5 uA")
    time, amplitude = envelope(RECORDS / "model" / "records_transistor-tt" / "spec" / "records_transistor" / "tt" / "envelope.csv")
    axes.semilogy([t / 1e3 for t in time], amplitude, color="grey", linestyle="--", linewidth=1,
                  label="model, tt, from 0.5 uA")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("motional current, peak (mA)")
    axes.set_title("Start-up envelope")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "startup-envelope.png")
    plt.close(figure)


def plot_duty_drive(ci, out):
    duty = ci_values(ci, "duty_cycle")
    missing = [corner for corner in CORNERS if corner not in duty]
    if missing:
        raise PlotError(f"the CI run has no duty cycle at {', '.join(missing)}")
    steady = Path(ci) / "build" / "signoff" / "xo16m" / "spec" / "steady"
    drive = {corner: printed(steady / corner / "command.log", "drive_uw") for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    left.bar(CORNERS, [duty[c] for c in CORNERS], color="tab:blue")
    left.axhline(45, color="red", linestyle="--", linewidth=1)
    left.axhline(55, color="red", linestyle="--", linewidth=1)
    left.set_ylim(40, 60)
    left.set_ylabel("CLK duty cycle (%)")
    right.bar(CORNERS, [drive[c] for c in CORNERS], color="tab:orange")
    right.set_ylabel("crystal drive level (uW)")
    for axes in (left, right):
        axes.tick_params(axis="x", labelrotation=45, labelsize=8)
        axes.grid(alpha=0.3, axis="y")
    figure.suptitle("Steady oscillation over the corners")
    figure.tight_layout()
    figure.savefig(out / "duty-drive.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ci", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)
    plot_rneg(out)
    plot_envelope(out)
    plot_duty_drive(args.ci, out)
    print(f"plots in {out}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")
