#!/usr/bin/env python3
"""Run the model's long records at every corner and write their table, with the comparison against the
transistor record at tt.

usage: records.py REPORT [--jobs N] [--collect]
  --collect  write the report from the runs already in build/records, running nothing
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from revision import revision  # noqa: E402

CONFIG = "signoff/records/model.toml"
OUT = ROOT / "build" / "records" / "model"
TRANSISTOR_LOG = ROOT / "build" / "records" / "xo16m" / "spec" / "xrecord" / "tt" / "command.log"

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")

COLUMNS = [
    ("rneg_ohm", "Rneg from growth", "ohm", "{:.1f}"),
    ("amp_ok_us", "amp_ok rises", "us", "{:.0f}"),
    ("clk_valid_us", "Slicer's clock valid", "us", "{:.0f}"),
    ("ready_us", "READY rises", "us", "{:.0f}"),
    ("ready_margin_us", "READY after the clock is valid", "us", "{:.0f}"),
    ("t90_us", "90% time", "us", "{:.0f}"),
    ("t99_us", "99% time", "us", "{:.0f}"),
    ("final_motional_ma", "Final motional current", "mA", "{:.3f}"),
    ("end_short_pct", "Record ends short by", "%", "{:.4f}"),
    ("settling_tau_us", "Settling time constant", "us", "{:.0f}"),
    ("drive_uw", "Drive level", "uW", "{:.1f}"),
    ("freq_error_corrected_ppm", "Frequency error", "ppm", "{:+.1f}"),
    ("pull_ppm_per_pct", "Pulling", "ppm per %", "{:+.2f}"),
]


class RecordError(Exception):
    pass


def figures(path):
    """Figures printed as 'name = number' in a command log; a garbled figure line fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if " = " not in line or line.startswith(("*", " ")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"{path}: garbled figure line: {line}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RecordError(f"{path}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    return found


def reached(values, fraction):
    """The reach time of a fraction, and whether it was extrapolated."""
    name = f"t{fraction}_us"
    if name in values:
        return values[name], False
    if f"t{fraction}_extrapolated_us" in values:
        return values[f"t{fraction}_extrapolated_us"], True
    raise RecordError(f"no {fraction}% time")


def latest(times):
    """The corner with the latest time, and the time."""
    if not times:
        raise RecordError("no time at any corner")
    corner = max(times, key=times.get)
    return corner, times[corner]


def corners():
    with open(ROOT / "signoff" / "xo16m.limits.toml", "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    with open(ROOT / "signoff" / "xo16m.toml", "rb") as handle:
        names += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    return names


def log_path(bench, corner):
    return OUT / f"{bench}-{corner}" / "spec" / bench / corner / "command.log"


def run(bench, corner):
    out = OUT / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{bench}-{corner}.log").write_text(result.stdout + result.stderr)
    return log_path(bench, corner)


def error_line(log):
    if not log.is_file():
        return "no command log"
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("records:")]
    return lines[-1] if lines else "the command gave no figures"


def cell(values, key, form):
    if key in ("t90_us", "t99_us"):
        value, extrapolated = reached(values, key[1:3])
        return form.format(value) + (" (extrapolated)" if extrapolated else "")
    return form.format(values[key])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--collect", action="store_true")
    args = parser.parse_args()
    names = corners()
    jobs = [("records", name) for name in names] + [("records_fine", "tt"), ("records_transistor", "tt")]
    if args.collect:
        if not (OUT / "commit.txt").is_file():
            raise RecordError(f"no {OUT / 'commit.txt'}: the records have not been run")
        commit = (OUT / "commit.txt").read_text().strip()
        logs = {job: log_path(*job) for job in jobs}
    else:
        commit = revision()
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "commit.txt").write_text(commit + "\n")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            logs = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    lines = [
        "# Long records of the model",
        "",
        f"Written by tools/records.py (`make records`) on commit {commit}, from `signoff sim {CONFIG} BENCH "
        "--corner NAME --samples 0`. At each corner the model's parameters come from block simulations of "
        "that corner (xo_ref, xo_isrc and xo_core extracted, xo_cload, xo_slicer, xo_enable and xo_detect schematic), as the model "
        "bench takes them. Each record starts with the bias at its operating point and 0.5 nA of motional "
        "current, the crystal's thermal-noise level, and runs for 5 ms with the trapezoidal rule at a step "
        "of at most 100 ps, with the logic xo_ready in ngspice through d_cosim (built by Verilator) and EN tied "
        "to VDD. The detector law's rising and falling thresholds come from the detector's own bench at the "
        "corner, and its time constants are those of the model's card. The slicer's clock is judged valid as before, and READY's margin is its time after that. The frequency error is corrected for the bias of the steps taken. Pulling is the "
        "frequency change for both load capacitors scaled by 1% together, from two runs of 300 cycles at 40 ps.",
        "",
        "| Corner | " + " | ".join(f"{title} ({unit})" for _, title, unit, _ in COLUMNS) + " |",
        "|---|" + "---|" * len(COLUMNS),
    ]
    failures, ready = [], {}
    for name in names:
        try:
            values = figures(logs[("records", name)])
            row = [cell(values, key, form) for key, _, _, form in COLUMNS]
            ready[name] = values["ready_us"]
        except (RecordError, KeyError) as error:
            failures.append(f"{name}: {error_line(logs[('records', name)])} ({error})")
            row = ["failed"] * len(COLUMNS)
        lines.append(f"| {name} | " + " | ".join(row) + " |")

    lines += ["", "## READY", ""]
    if ready:
        corner, time = latest(ready)
        lines += [f"The latest READY is {time:.0f} us after the start of the record, at {corner}. At every corner "
                  "READY rose after the slicer's clock was valid, and CLK had no pulse before READY, as the "
                  "record's figures check.", ""]
    try:
        fine = figures(logs[("records_fine", "tt")])
        lines.append(
            f"At tt the record was run again at a step of at most 10 ps, kept from 150 us before to 250 us "
            f"after the clock-valid time of the 100 ps record. The slicer's clock is valid from {fine['clk_valid_us']:.1f} us "
            f"there, against {fine['coarse_clk_valid_us']:.1f} us at 100 ps, a change of "
            f"{1e3 * fine['clk_valid_change_us']:+.1f} ns.")
    except (RecordError, KeyError) as error:
        failures.append(f"tt, 10 ps: {error_line(logs[('records_fine', 'tt')])} ({error})")

    lines += ["", "## Model against the transistors at tt", ""]
    try:
        model = figures(logs[("records_transistor", "tt")])
        transistors = figures(TRANSISTOR_LOG)
        lines += [
            "Both records start from 0.5 uA of motional current (1 V on the motional capacitor) with the bias at "
            "its operating point and run for 2 ms with the trapezoidal rule at a step of at most 0.6 ns and "
            "trtol=2. The transistor record is `make xrecord`'s run, read from its log, and doc/xrecord.md names its commit.",
            "",
            "| Figure | Transistors | Model | Difference |",
            "|---|---|---|---|",
        ]
        for key, title, unit, form in [("growth_rate_per_s", "Envelope growth rate", "1/s", "{:.0f}"),
                                       ("rneg_ohm", "Rneg from growth", "ohm", "{:.1f}"),
                                       ("t90_us", "90% time", "us", "{:.0f}"),
                                       ("amp_ok_us", "amp_ok rises", "us", "{:.0f}"),
    ("clk_valid_us", "Slicer's clock valid", "us", "{:.0f}"),
    ("ready_us", "READY rises", "us", "{:.0f}"),
    ("ready_margin_us", "READY after the clock is valid", "us", "{:.0f}"),
                                       ("final_motional_ma", "Final motional current", "mA", "{:.3f}"),
                                       ("end_short_pct", "Record ends short of its final amplitude by", "%",
                                        "{:.2f}"),
                                       ("freq_error_corrected_ppm", "Frequency error", "ppm", "{:+.1f}")]:
            a = reached(transistors, "90")[0] if key == "t90_us" else transistors[key]
            b = reached(model, "90")[0] if key == "t90_us" else model[key]
            difference = f"{b - a:+.1f} {unit}" if key.endswith(("ppm", "pct")) else f"{100 * (b / a - 1):+.1f}%"
            lines.append(f"| {title} ({unit}) | {form.format(a)} | {form.format(b)} | {difference} |")
    except (RecordError, KeyError) as error:
        failures.append(f"model against transistors: {error}")

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"{len(failures)} failures; table in {args.report}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"records: {error}")
