#!/usr/bin/env python3
"""xo_ready's logic around the Verilog-A model: READY's count, power-down and restart at several
phases of EN, and a crystal that stops, each checked on the waveforms."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model as fit  # noqa: E402
import xomeasure as xm  # noqa: E402
import xomodel  # noqa: E402
from spicerun import SimulationError, simulate  # noqa: E402

# the logic, built by Verilator for d_cosim; Icarus through ivlng dropped and repeated clock edges
LOGIC_SOURCES = ("rtl/xo_ready_cosim.sv", "rtl/xo_ready.sv", "benches/lib/dlclkp_functional.sv")
LOGIC_LIBRARY = "xo_ready_cosim.so"

VECTORS = {"clk_raw": "v(clk_raw)", "clk": "v(clk)", "ready": "v(ready)", "en": "v(en)",
           "amp_ok": "v(amp_ok)", "run": "v(slicer_run)"}

PERIOD_S = 1 / 16e6
SYNCHRONISER = 2
COUNT = 1024
LATE_S = 20e-6
SHORTEST_SHARE = 0.40

# sequence: the preset puts XI a little under the detector's rise. EN first falls at
# 220 us, because with the detector's fitted rise at tt amp_ok rose at 84 us and READY
# needs 64 us more. It then falls and rises again EVENTS times, each a sixth of a period
# later in phase, and at last the pins are shorted, as a crystal that stops.
PRESET_A = 0.7e-3
FIRST_FALL_S = 220e-6
EVENT_SPACING_S = 100e-6
EVENTS = 6
OFF_S = 8e-6
STOP_AFTER_S = 20e-6
TAIL_S = 40e-6
STEP_S = 0.5e-9
EDGE_S = 1e-9


def sequence():
    falls = [FIRST_FALL_S + k * EVENT_SPACING_S + k * PERIOD_S / EVENTS for k in range(EVENTS)]
    rises = [fall + OFF_S + k * PERIOD_S / (EVENTS + 1) for k, fall in enumerate(falls)]
    stop = rises[-1] + EVENT_SPACING_S - OFF_S + STOP_AFTER_S
    return falls, rises, stop, stop + TAIL_S


def en_source(falls, rises, vdd):
    points = [(0.0, vdd)]
    for fall, rise in zip(falls, rises):
        points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def deck(card, vdd, falls, rises, stop, end):
    vectors = " ".join(VECTORS.values())
    return f"""\
xo16m logic around the model
.include {os.environ["SIGNOFF_HEADER"]}
.include {ROOT}/benches/lib/board_model.spice
.include {ROOT}/benches/lib/crystal.spice
{card}
nxo16m vdd 0 xi xo en slicer_on clk_raw amp_ok {fit.MODEL_NAME}

vsup vsup 0 {{vdd}}
xc0 xi xo xtal_c0
xxtal xi xo xtal_motional i0={PRESET_A:g}

* EN through a pin's source impedance
ven en_drive 0 pwl({en_source(falls, rises, vdd)})
ren en_drive en 1k
cen en 0 50f

* the crystal stops: the pins shorted at once
vstop stop 0 pwl(0 0 {stop:.9g} 0 {stop + EDGE_S:.9g} 1)
sstop xi xo stop 0 crystal_stop
.model crystal_stop sw vt=0.5 vh=0.1 ron=1 roff=1e12

{logic_lines(vdd, "en")}
.option method=trap
.save {vectors}
.control
tran {STEP_S:g} {end:.9g} 0 {STEP_S:g}
wrdata sequence.txt {vectors}
.endc
.end
"""


def logic_lines(vdd, en):
    """The logic between the model's clk_raw and amp_ok and the pins READY and CLK, its enable on net en."""
    return f"""\
* the logic's clock pins on clk_raw
craw clk_raw 0 10f

.model to_logic adc_bridge in_low={0.45 * vdd:.6g} in_high={0.55 * vdd:.6g} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vdd:.6g} t_rise=0.2n t_fall=0.2n
.model logic d_cosim simulation="./{LOGIC_LIBRARY}"
abridge [clk_raw {en} amp_ok] [clk_raw_d en_d amp_ok_d] to_logic
alogic [clk_raw_d en_d amp_ok_d] [ready_d clk_d on_d run_d] logic
aout [ready_d clk_d on_d run_d] [ready clk slicer_on slicer_run] from_logic
"""


def build_logic(folder):
    """Verilator's build of the logic for d_cosim, in the run folder, from the sources as they are."""
    # vlnggen names its library after the first file ending in .v, so the wrapper,
    # which is plain Verilog, is copied under that ending
    names = []
    for source in LOGIC_SOURCES:
        name = Path(source).name
        if not names:
            name = Path(LOGIC_LIBRARY).with_suffix(".v").name
        shutil.copy(ROOT / source, folder / name)
        names.append(name)
    with open(folder / "verilator.log", "w") as log:
        result = subprocess.run(["ngspice", "vlnggen", *names], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / LOGIC_LIBRARY).is_file():
        raise SimulationError(f"Verilator did not build {LOGIC_LIBRARY}; see {folder / 'verilator.log'}")


def check(data, vdd, falls, rises, stop):
    """The sequence's figures and the list of its failures."""
    t = data["t"]
    level = vdd / 2
    failures = []
    raw_rises = xm.crossings(t, data["clk_raw"], level, rising=True)
    run_rises = xm.crossings(t, data["run"], level, rising=True)
    run_falls = xm.crossings(t, data["run"], level, rising=False)
    ready_rises = xm.crossings(t, data["ready"], level, rising=True)
    clk_rises = xm.crossings(t, data["clk"], level, rising=True)
    if raw_rises.size < 2:
        raise xm.MeasureError("clk_raw never ran")
    period = float(np.median(np.diff(raw_rises)))

    # READY's count from each release of the reset
    cycles = []
    for ready in ready_rises:
        released = run_rises[run_rises < ready]
        if not released.size:
            failures.append(f"READY rose at {ready:.6g} s with no release before it")
            continue
        count = int(np.count_nonzero((raw_rises > released[-1]) & (raw_rises <= ready + 0.25 * period)))
        cycles.append(count - SYNCHRONISER)
        if count - SYNCHRONISER != COUNT:
            failures.append(f"READY rose after {count - SYNCHRONISER} counted cycles at {ready:.6g} s")
    if ready_rises.size != len(rises) + 1:
        failures.append(f"READY rose {ready_rises.size} times, not {len(rises) + 1}")

    # no CLK before the first READY
    if ready_rises.size and np.any(clk_rises < ready_rises[0]):
        failures.append("CLK pulsed before READY first rose")

    # READY and CLK low after each reset, EN's and the stopped crystal's
    late_ready, late_clk = 0.0, 0.0
    for fall in run_falls:
        until = min(fall + LATE_S, t[-1])
        next_rise = run_rises[run_rises > fall]
        if next_rise.size:
            until = min(until, next_rise[0])
        try:
            late_ready = max(late_ready, xm.low_from(t, data["ready"], level, fall, until) - fall)
            late_clk = max(late_clk, xm.low_from(t, data["clk"], level, fall, until) - fall)
        except xm.MeasureError as error:
            failures.append(f"after the reset at {fall:.6g} s: {error}")
    if not np.any(run_falls > stop):
        failures.append("amp_ok did not fall after the crystal stopped")

    # EN's phases against clk_raw
    phases = []
    for edge in list(falls) + list(rises):
        before = raw_rises[raw_rises <= edge]
        if before.size:
            phases.append(((edge - before[-1]) / period) % 1.0)

    # pulse widths while the crystal runs
    keep = t < stop
    high, low = xm.pulse_widths(t[keep], data["clk"][keep], level)
    if high.size == 0:
        raise xm.MeasureError("CLK never pulsed")
    shortest_high = 100 * float(high.min()) / period
    shortest_low = 100 * float(low.min()) / period if low.size else 100.0
    for name, value in (("high", shortest_high), ("low", shortest_low)):
        if value < 100 * SHORTEST_SHARE:
            failures.append(f"shortest CLK {name} pulse {value:.3g}% of a period")

    figures = {
        "ready_cycles_least": min(cycles) if cycles else 0,
        "ready_cycles_most": max(cycles) if cycles else 0,
        "ready_late_us": 1e6 * late_ready,
        "clk_late_us": 1e6 * late_clk,
        "shortest_high_pct": shortest_high,
        "shortest_low_pct": shortest_low,
        "resets": run_falls.size,
        "phases_spread_pct": 100 * (max(phases) - min(phases)) if phases else 0.0,
    }
    return figures, failures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, _, card = fit.fitted_model(folder, detector=True)
    build_logic(folder)
    falls, rises, stop, end = sequence()
    simulate(folder, "sequence", deck(card, vdd, falls, rises, stop, end))
    data = xm.load_wrdata(folder / "sequence.txt", list(VECTORS))
    figures, failures = check(data, vdd, falls, rises, stop)
    for failure in failures:
        print(f"ready_model: {failure}", file=sys.stderr)
    for name, value in figures.items():
        xm.emit(name, value)
    xm.emit("failures", len(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, xm.MeasureError, xomodel.FitError, KeyError) as error:
        sys.exit(f"ready_model: {error}")
