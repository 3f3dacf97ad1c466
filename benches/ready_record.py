#!/usr/bin/env python3
"""Transistor-level record of the whole circuit, whole logic included, from a motional current just
under the detector's rising threshold until after READY rises: READY's delay and CLK's first pulse."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import buildup  # noqa: E402
import xomeasure as xm  # noqa: E402
from spicerun import SPICEINIT, SimulationError, bench_head, simulate_raw  # noqa: E402

# XI's amplitude is about Im / (w (C1 + 2 C0)), with C1 of 20.1 pF (load, pad and the IP's own)
# and C0 of 3 pF; the preset puts it at 95% of the detector's rise at tt
VOLTS_PER_AMPERE = 1 / (2 * np.pi * 16e6 * 26.1e-12)
RISE_V = 0.33
PRESET_SHARE = 0.95
PRESET_A = PRESET_SHARE * RISE_V / VOLTS_PER_AMPERE

RECORD_S = 160e-6
AFTER_READY_S = 20e-6

# The slicer makes clk_raw's edges itself, so no source breakpoint shortens the
# steps there. At a bound of 0.6 ns ngspice crossed them in steps of up to 0.4 ns,
# and the logic's flops lost or gained state with no clock edge; 0.2 ns keeps
# every flop in step.
STEP_S = 0.2e-9
OPTIONS = "method=trap trtol=2"
VECTORS = {"im": "i(v.xxtal.vpre)", "clk_raw": "v(clk_raw)", "clk": "v(clk)", "amp_ok": "v(amp_ok)",
           "run": "v(slicer_run)", "ready": "v(ready)",
           "sync_1": "v(xready.run)", "gate_on": "v(xready.gate_on)"}
VECTORS.update({f"count_{bit}": f"v(xready.count_{bit})" for bit in range(10)})

# about twice the steps of a normal run
STEP_LIMIT = 1_700_000
SYNCHRONISER = 2


def record_deck():
    head = bench_head("ready record: the whole circuit from just under the detector's threshold",
                      f"xxtal xi xo xtal_motional i0={PRESET_A:.6g}", logic="logic_whole")
    return head + f"""
.option {OPTIONS}
.save {" ".join(VECTORS.values())}
.tran {STEP_S:g} {RECORD_S:g} 0 {STEP_S:g}
.end
"""


def ready_figures(data, vdd):
    """READY's delay from the reset's release, the cycles counted, and CLK's first pulse."""
    t = data["t"]
    level = vdd / 2
    release = xm.crossings(t, data["run"], level, rising=True)
    ready = xm.crossings(t, data["ready"], level, rising=True)
    if not release.size or not ready.size:
        raise xm.MeasureError("the reset was never released" if not release.size else "READY never rose")
    if t[-1] < ready[0] + AFTER_READY_S:
        raise xm.MeasureError(f"the record ends {1e6 * (t[-1] - ready[0]):.3g} us after READY")
    raw = xm.crossings(t, data["clk_raw"], level, rising=True)
    counted = int(np.count_nonzero((raw > release[0]) & (raw <= ready[0] + 1e-9)))
    period = float(np.median(np.diff(raw[raw > ready[0]])))
    high, _ = xm.pulse_widths(t[t > ready[0]], data["clk"][t > ready[0]], level)
    if not high.size:
        raise xm.MeasureError("CLK never pulsed after READY")
    pulses = xm.crossings(t, data["clk"], level, rising=True)
    rises, falls = buildup.clock_edges(t, data["clk_raw"], vdd)
    valid = buildup.clock_valid_time(rises, falls, period, buildup.CLOCK_WINDOW, buildup.CLOCK_TOLERANCE,
                                     buildup.CLOCK_DUTY)
    if valid is None:
        raise xm.MeasureError("the slicer's clock is not valid over the record's last cycles")
    figures = buildup.ready_times(t, data["amp_ok"], data["ready"], data["clk"], vdd, valid)
    figures.update({
        "clk_valid_us": 1e6 * valid,
        "ready_delay_us": 1e6 * (ready[0] - release[0]),
        "ready_cycles": counted - SYNCHRONISER,
        "first_pulse_pct": 100 * float(high[0]) / period,
        "shortest_pulse_pct": 100 * float(high.min()) / period,
        "pulses_before_ready": int(np.count_nonzero(pulses < ready[0])),
    })
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "set norefvalue\n")
    print(f"preset {1e3 * PRESET_A:.4g} mA, XI near {1e3 * PRESET_SHARE * RISE_V:.0f} mV", file=sys.stderr)
    cpu = simulate_raw(folder, "ready_record", record_deck(), len(VECTORS), STEP_LIMIT)
    data = buildup.read_raw(folder / "ready_record.raw", VECTORS)
    (folder / "ready_record.raw").unlink()
    print(f"record: {data['t'].size} steps, cpu {cpu:.0f} s", file=sys.stderr)
    for name, value in ready_figures(data, vdd).items():
        xm.emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, xm.MeasureError, KeyError) as error:
        sys.exit(f"ready_record: {error}")
