"""Batch ngspice runs for the command benches."""

import os
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def bench_head(title, motional):
    """Title, includes and board of a command bench: signoff's model header and
    netlist of the cells, the standard cells, the board, the crystal and the
    circuit, with the supply and the crystal's parallel capacitance; motional is
    the instance line of the crystal's motional arm."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    return f"""\
{title}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/benches/lib/board.spice
.include {ROOT}/benches/lib/crystal.spice
.include {ROOT}/benches/lib/dut.spice

vsup vsup 0 {{vdd}}
xc0 xi xo xtal_c0
{motional}
"""


class SimulationError(Exception):
    pass


def log_failures(text):
    """Lines of an ngspice log that void the run.

    Once source stepping has failed too, ngspice falls back to a pseudo-transient
    operating point that can leave the bias unsettled, so that counts as a failure.
    """
    return [
        line
        for line in text.splitlines()
        if line.lstrip().lower().startswith("error")
        or "aborted" in line
        or "timestep too small" in line
        or "source stepping failed" in line
    ]


def simulate(folder, name, text):
    """Run one deck in folder; returns the CPU seconds it took."""
    (folder / f"{name}.sp").write_text(text)
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    failed = log_failures((folder / f"{name}.log").read_text(errors="replace"))
    if result.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(failed[:3])}")
    return seconds
