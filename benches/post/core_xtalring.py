"""Ring frequency and decay of the crystal and its loads, at freq's and growth's integration options."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import buildup  # noqa: E402
import xomeasure as xm  # noqa: E402

SKIP_S = 0.5e-6
OPTIONS = ("freqopt", "growthopt")
# freq removes the trapezoidal rule's slowing over its own steps, so its ring is read so too
STEP_BIAS_REMOVED = ("freqopt",)


def ring_errors(folder, option):
    """Frequency error in ppm against the load resonance, and the decay read as Rm less Rm, in ohm."""
    reference = xm.load_wrdata(folder / "xtalring_reference.txt", ["fload_hz", "rm", "lm"])
    fload, rm, lm = (float(reference[name][0]) for name in ("fload_hz", "rm", "lm"))
    data = xm.load_wrdata(folder / f"xtalring_{option}.txt", ["im"])
    t, im = data["t"], data["im"]
    frequency = xm.frequency_hz(t, im, 0.0, SKIP_S, t[-1])
    if option in STEP_BIAS_REMOVED:
        frequency /= 1 - buildup.step_bias(t, frequency, SKIP_S, t[-1])
    tc, amplitude = xm.cycle_amplitudes(t, im, SKIP_S, t[-1])
    rm_read = -2.0 * lm * xm.growth_rate(tc, amplitude)
    return (frequency / fload - 1.0) * 1e6, rm_read - rm


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for option in OPTIONS:
        ppm, ohm = ring_errors(folder, option)
        xm.emit(f"{option}_freq_error_ppm", abs(ppm))
        xm.emit(f"{option}_rm_error_ohm", abs(ohm))
