#!/usr/bin/env python3
"""Rerun the rneg mismatch samples with the libs.ref Vth mismatch coefficient of pfet_01v8_lvt.

usage: mismatch_bound.py REPORT [--jobs N]

The statistical library that signoff uses gives pfet_01v8_lvt 10.89 mV um of Vth
mismatch, and the kit's libs.ref model cards 13.89 mV um. signoff's decks of each
sample are rerun with the larger coefficient, same seeds, and both figures listed.
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from spicerun import SPICEINIT  # noqa: E402
from revision import revision  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot")
PARAMETER = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"
STATISTICAL = 10.89e-3
MODEL_CARDS = 13.89e-3
FIGURE = re.compile(r"^rneg_ohm\s*=\s*(\S+)", re.M)


def figure(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise RuntimeError(f"expected one rneg_ohm, found {len(found)}")
    return float(found[0])


def widened(deck):
    """The deck with the larger coefficient set after the kit's own definition."""
    lines = deck.splitlines()
    seed = [index for index, line in enumerate(lines) if line.startswith(".option seed=")]
    if len(seed) != 1:
        raise RuntimeError("the deck has no single seed line")
    lines.insert(seed[0] + 1, f".param {PARAMETER}={MODEL_CARDS:g}")
    return "\n".join(lines) + "\n"


def rerun(sample, out):
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample / "cells.spice", out / "cells.spice")
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / "run.sp").write_text(widened((sample / "run.sp").read_text()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {out}")
    return figure((sample / "run.log").read_text()), figure(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    rows = []
    for corner in CORNERS:
        base = ROOT / "build" / "mismatch_bound" / corner
        command = ["signoff", "sim", "signoff/xo16m.toml", "rneg", "--corner", corner, "--samples", "12",
                   "-j", str(args.jobs), "--out", str(base)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT, capture_output=True).returncode != 0:
            raise RuntimeError(f"signoff sim failed at {corner}")
        samples = sorted((base / "spec" / "rneg").glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(samples) != 12:
            raise RuntimeError(f"{corner}: {len(samples)} samples")
        with ThreadPoolExecutor(args.jobs) as pool:
            pairs = list(pool.map(lambda s: rerun(s, base / "wider" / s.name), samples))
        rows.append((corner, pairs))

    commit = revision()
    lines = [
        "# Negative resistance under the larger PMOS mismatch",
        "",
        f"Written by tools/mismatch_bound.py (`make mismatch-bound`) on commit {commit}. The 12 rneg samples of "
        f"`signoff sim signoff/xo16m.toml rneg --corner C --samples 12` were rerun with {PARAMETER} "
        f"at {MODEL_CARDS * 1e3:g} mV um, the coefficient of the kit's libs.ref model cards, in place of the "
        f"statistical library's {STATISTICAL * 1e3:g} mV um, with the same seeds. Figures in ohm.",
        "",
        "| Corner | Worst, statistical library | Worst, model-card coefficient | Largest change of a sample |",
        "|---|---|---|---|",
    ]
    for corner, pairs in rows:
        change = max(abs(wide - base) for base, wide in pairs)
        lines.append(f"| {corner} | {min(b for b, _ in pairs):.1f} | {min(w for _, w in pairs):.1f} | {change:.1f} |")
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"table in {args.report}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        sys.exit(f"mismatch_bound: {error}")
