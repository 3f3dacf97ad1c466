"""Batch ngspice runs for the command benches."""

import resource
import subprocess

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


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
