#!/usr/bin/env python3
"""Run the short benches at each crossing corner and collect signoff's tables into one report.

usage: crossings.py CONFIG REPORT BENCH [BENCH ...] [--jobs N]
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from revision import revision  # noqa: E402


def corners(config):
    """The corners that the crossings configuration adds, in its own order."""
    with open(config, "rb") as handle:
        return [corner for corner in tomllib.load(handle).get("corner", [])]


def table_rows(path):
    """Rows of a signoff table.md as lists of cells, header and rule left out."""
    if not path.is_file():
        raise RuntimeError(f"no table {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        if len(cells) != 8:
            raise RuntimeError(f"{path}: row of {len(cells)} cells: {line}")
        rows.append(cells)
    if not rows:
        raise RuntimeError(f"{path} holds no rows")
    return rows


def describe(corner):
    passives = f", res and cap {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C{passives}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("report")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    commit = revision()
    lines = [
        "# Crossings",
        "",
        f"Written by tools/crossings.py (`make crossings`) from `signoff sim {args.config} "
        f"{' '.join(args.benches)} --corner NAME --samples 0` at each corner below, on commit {commit}. "
        "Every block with a layout in the configuration is simulated as Magic extracts it, and the others "
        "as schematics, so signoff's status reads 'on the schematic' while any block is one. Rows whose "
        "status does not start with 'met' are failures at that crossing.",
        "",
        "| Crossing | Corner | Row | Limit | Value | Unit | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = 0
    for corner in corners(args.config):
        out = ROOT / "build" / "crossings" / corner["name"]
        command = ["signoff", "sim", args.config, *args.benches, "--corner", corner["name"],
                   "--samples", "0", "-j", str(args.jobs), "--out", str(out)]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "crossings" / f"{corner['name']}.log").write_text(result.stdout + result.stderr)
        for row, limit, worst, unit, _, _, _, status in table_rows(out / "spec" / "table.md"):
            failures += not status.startswith("met")
            lines.append(f"| {corner['name']} | {describe(corner)} | {row} | {limit} | {worst} | {unit} | {status} |")

    lines += ["", f"{failures} rows failed.", ""]
    Path(args.report).write_text("\n".join(lines))
    print(f"{failures} rows failed; table in {args.report}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
