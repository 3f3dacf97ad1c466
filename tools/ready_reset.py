"""xo_ready's reset test in Icarus, on the flow's netlist with the kit's cell models."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import flow_report

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/flow/results/sky130hd/xo_ready/base/6_final.v"
BENCH = ROOT / "rtl/tb/xo_ready_reset_tb.sv"
MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RESTARTS = 5


class ResetError(Exception):
    pass


def parse(text):
    """Failures and figures from the testbench's output; any other line is an error."""
    failures, figures = [], {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if "$finish called" in line:
            continue
        if done:
            raise ResetError(f"output after the end: {line!r}")
        if words[0] == "fail" and len(words) >= 3:
            failures.append(line)
        elif words[0] == "figure" and len(words) == 3:
            try:
                value = int(words[2])
            except ValueError:
                raise ResetError(f"unreadable figure: {line!r}") from None
            figures.setdefault(words[1], []).append(value)
        elif words == ["done"]:
            done = True
        else:
            raise ResetError(f"unexpected line: {line!r}")
    if not done:
        raise ResetError("the testbench did not finish")
    for name in ("failures", "clk_pulses", "ready_edge"):
        if name not in figures:
            raise ResetError(f"no figure {name}")
    if figures["failures"] != [len(failures)]:
        raise ResetError(f"{len(failures)} failure lines against a count of {figures['failures']}")
    if not failures and len(figures["ready_edge"]) != RESTARTS:
        raise ResetError(f"{len(figures['ready_edge'])} starts, not {RESTARTS}")
    return failures, figures


def run(netlist, work):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResetError(f"no netlist {netlist}: run make flow")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    binary = Path(work) / "reset.vvp"
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-s", "xo_ready_reset_tb", "-o", str(binary),
        str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist), str(BENCH),
    ]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ResetError(f"iverilog failed: {result.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ResetError(f"vvp failed: {result.stderr[-2000:]}")
    return result.stdout


def main():
    flow_report.check_current()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as work:
        failures, figures = parse(run(arguments.netlist, work))
    for line in failures:
        print(line)
    print(f"failures = {len(failures)}")
    print(f"ready_edge_least = {min(figures['ready_edge'])}")
    print(f"ready_edge_greatest = {max(figures['ready_edge'])}")
    print(f"clk_pulses = {figures['clk_pulses'][0]}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"ready_reset: {error}")
