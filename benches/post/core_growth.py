"""Negative resistance from the envelope of the motional current."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import xomeasure as xm  # noqa: E402

# the bias settles from the preset's kick within about 1 us
SKIP_S = 1e-6


def rneg_ohm(folder):
    crystal = xm.load_wrdata(folder / "growth_crystal.txt", ["rm", "lm"])
    rm, lm = float(crystal["rm"][0]), float(crystal["lm"][0])
    data = xm.load_wrdata(folder / "growth_motional.txt", ["im"])
    tc, amplitude = xm.cycle_amplitudes(data["t"], data["im"], SKIP_S, data["t"][-1])
    return 2.0 * lm * xm.growth_rate(tc, amplitude) + rm


if __name__ == "__main__":
    xm.emit("rneg_ohm", rneg_ohm(Path(os.environ.get("SIGNOFF_DIR", "."))))
