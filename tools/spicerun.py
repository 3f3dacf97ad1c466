"""Batch ngspice runs for the command benches."""

import os
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def include_head(title, *libraries):
    """Title and includes of a command bench's deck: signoff's model header and netlist of
    the cells, the standard cells, and the named files of benches/lib."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {ROOT}/benches/lib/{name}.spice" for name in libraries]
    return "\n".join(lines) + "\n"


# EN tied to VDD, as the port table allows
EN_TIED = "vtie_en en vdd 0\n"


def bench_head(title, motional, logic="logic_running"):
    """Title, includes and board of a command bench with the circuit, EN tied to VDD, the supply
    and the crystal's parallel capacitance; motional is the instance line of the crystal's motional
    arm, and logic the file of benches/lib that holds the logic."""
    return include_head(title, "board", "crystal", "dut", logic) + EN_TIED + f"""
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


def raw_rows(raw, vectors):
    """Rows in a binary rawfile of time and the given number of vectors that ngspice is still writing."""
    if not raw.is_file():
        return 0
    with open(raw, "rb") as handle:
        head = handle.read(4096)
    end = head.find(b"Binary:\n")
    if end < 0:
        return 0
    return (raw.stat().st_size - end - 8) // (8 * (1 + vectors))


def simulate_raw(folder, name, text, vectors, step_limit, poll_s=20):
    """Run one deck in batch mode into name.raw, stopped once it has written more than
    step_limit rows of time and vectors; returns the CPU seconds it took."""
    (folder / f"{name}.sp").write_text(text)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                code = process.wait(timeout=poll_s)
                break
            except subprocess.TimeoutExpired:
                if raw_rows(raw, vectors) > step_limit:
                    process.kill()
                    process.wait()
                    raise SimulationError(f"{name}: stopped after {step_limit} steps") from None
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    failed = log_failures((folder / f"{name}.log").read_text(errors="replace"))
    if code != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed ({code}): {'; '.join(failed[:3])}")
    return seconds
