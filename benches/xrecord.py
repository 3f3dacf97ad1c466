#!/usr/bin/env python3
"""Transistor-level record of the oscillation's build-up from a crystal nearly at rest."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import buildup  # noqa: E402
import xomeasure as xm  # noqa: E402
from spicerun import SPICEINIT, SimulationError, bench_head, include_head, simulate, simulate_raw  # noqa: E402

REFERENCE_HZ = 15.998749e6
RECORD_S = 2e-3

# 1 V on cm, 0.5 uA of motional current, applied after the operating point
PRESET = "vc0=1"

# The trapezoidal rule at a step of at most 0.6 ns slows the crystal's ring by
# (w h)^2 / 12, 303 ppm, so the frequency is also given with the bias of the steps
# actually taken removed. trtol=2 makes the truncation-error control resolve CLK's
# edges in steps of about 90 ps; at the default of 7 they were timed to 40 ps rms,
# which moves a 16-cycle mean period by about 60 ppm rms.
STEP_S = 0.6e-9
OPTIONS = "method=trap trtol=2"

# every step of these vectors goes to the rawfile, about 4 million rows for 2 ms
VECTORS = {"im": "i(v.xxtal.vpre)", "clk": "v(clk)"}

# a run that takes twice the steps of a normal one is stopped
STEP_LIMIT = 8_000_000
POLL_S = 20

# crystal and loads alone, as the xtalring bench rings them
RING_S = 19e-6
RING_SKIP_S = 0.5e-6


def ring_deck():
    return include_head("xrecord ring: the crystal and loads alone at the record's step", "board", "crystal") + f"""
vsup vsup 0 {{vdd}}
rclk clk 0 1meg
xcload xi xo 0 xo_cload
xc0 xi xo xtal_c0
xxtal xi xo xtal_motional {PRESET}
rdc_xi xi 0 1g
rdc_xo xo 0 1g
iac xo xi dc 0 ac 1

.option {OPTIONS}
.save i(v.xxtal.vpre) v(xi) v(xo)

.control
ac lin 1 16meg 16meg
let rm = @r.xxtal.rm[resistance]
let lm = @l.xxtal.lm[inductance]
let cm = @c.xxtal.cm[capacitance]
let w = 2 * pi * 16e6
let ym = 1 / (rm + j(w * lm) + 1 / j(w * cm))
let yload = 1 / (v(xi) - v(xo)) - ym
let cload = imag(yload) / w
let fload_hz = 1 / (2 * pi * sqrt(lm * cm * cload / (cm + cload)))
wrdata ring_reference.txt fload_hz rm lm
destroy all
tran {STEP_S:g} {RING_S:g} 0 {STEP_S:g}
wrdata ring.txt i(v.xxtal.vpre)
.endc
.end
"""


def record_deck():
    head = bench_head("xrecord: build-up of the whole circuit from a crystal nearly at rest",
                      f"xxtal xi xo xtal_motional {PRESET}")
    return head + f"""
.option {OPTIONS}
.save {" ".join(VECTORS.values())}
.tran {STEP_S:g} {RECORD_S:g} 0 {STEP_S:g}
.end
"""


def ring(folder):
    """Frequency error against the load resonance, step bias and decay read as Rm, with rm and lm."""
    cpu = simulate(folder, "ring", ring_deck())
    reference = xm.load_wrdata(folder / "ring_reference.txt", ["fload_hz", "rm", "lm"])
    fload, rm, lm = (float(reference[name][0]) for name in ("fload_hz", "rm", "lm"))
    data = xm.load_wrdata(folder / "ring.txt", ["im"])
    t, im = data["t"], data["im"]
    frequency = xm.frequency_hz(t, im, 0.0, RING_SKIP_S, t[-1])
    tc, amplitude = xm.cycle_amplitudes(t, im, RING_SKIP_S, t[-1])
    figures = {
        "ring_freq_error_ppm": 1e6 * (frequency / fload - 1),
        "ring_step_bias_ppm": 1e6 * buildup.step_bias(t, fload, RING_SKIP_S, t[-1]),
        "ring_rm_error_ohm": -2 * lm * xm.growth_rate(tc, amplitude) - rm,
    }
    return figures, rm, lm, cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "set norefvalue\n")

    figures, rm, lm, ring_cpu = ring(folder)
    for name, value in figures.items():
        xm.emit(name, value)

    cpu = simulate_raw(folder, "xrecord", record_deck(), len(VECTORS), STEP_LIMIT, POLL_S)
    data = buildup.read_raw(folder / "xrecord.raw", VECTORS)
    t = data["t"]
    if t[-1] < RECORD_S * (1 - 1e-9):
        raise xm.MeasureError(f"record ends at {t[-1]:.6g} s")
    print(f"record: {t.size} steps, cpu {cpu:.0f} s (ring {ring_cpu:.0f} s)", file=sys.stderr)

    def log(text):
        print(text, file=sys.stderr)

    figures, (tc, amplitude) = buildup.measure(t, data["im"], data["clk"], vdd, rm, lm, REFERENCE_HZ, log)
    for name, value in figures.items():
        xm.emit(name, value)
    rows = buildup.write_envelope(folder / "envelope.csv", tc, amplitude)
    print(f"envelope: {rows} rows in {folder / 'envelope.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, xm.MeasureError, KeyError) as error:
        sys.exit(f"xrecord: {error}")
