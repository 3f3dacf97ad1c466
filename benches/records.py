#!/usr/bin/env python3
"""Long records of the Verilog-A model: build-up from the crystal's thermal-noise level, and pulling.

usage: records.py thermal|fine|transistor
  thermal     the record at the corner, from 0.5 nA of motional current, and the pulling runs
  fine        the same record at a tenth of the step, kept around the CLK-valid time of thermal
  transistor  the model from the transistor record's preset, at its step and for its length
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import buildup  # noqa: E402
import model as fit  # noqa: E402
import ready_model  # noqa: E402
import xomeasure as xm  # noqa: E402
import xomodel  # noqa: E402
from spicerun import SimulationError, simulate, simulate_raw  # noqa: E402

REFERENCE_HZ = 15.998749e6
# clk is the slicer's clock, on which CLK's validity is judged; pin is CLK, through the logic's gate
VECTORS = {"im": "i(v.xxtal.vpre)", "clk": "v(clk_raw)", "pin": "v(clk)", "amp_ok": "v(amp_ok)",
           "ready": "v(ready)"}

# The motional branch's thermal energy kT is Lm i^2 / 2 on average, so its current is
# sqrt(2 kT / Lm), 0.65 nA peak at 27 C; 1 mV on cm is 0.5 nA (w Cm vc0).
THERMAL_PRESET = "vc0=1m"

RUNS = {
    # step bound, stop, start of the kept data, options
    "thermal": (100e-12, 5e-3, 0.0, "method=trap"),
    "fine": (10e-12, None, None, "method=trap"),
    # the transistor record's own preset, step and options
    "transistor": (0.6e-9, 2e-3, 0.0, "method=trap trtol=2"),
}
TRANSISTOR_PRESET = "vc0=1"

# the fine run keeps this much either side of the thermal record's CLK-valid time
FINE_BEFORE_S = 150e-6
FINE_AFTER_S = 250e-6

# settling fit over the record's last part
FIT_SHARE = 0.4

# pulling: both load capacitors scaled by this much either way
PULL_SHARE = 0.01
PULL_CYCLES = 300
PULL_MEASURED = 100
PULL_STEP_S = 40e-12

STEP_SLACK = 1.05


def deck(title, card, preset, step, stop, start, options):
    vdd = float(os.environ["SIGNOFF_VDD"])
    return f"""\
{title}
.include {os.environ["SIGNOFF_HEADER"]}
.include {ROOT}/benches/lib/board_model.spice
.include {ROOT}/benches/lib/crystal.spice
{card}
nxo16m vdd 0 xi xo vdd slicer_on clk_raw amp_ok {fit.MODEL_NAME}
{ready_model.logic_lines(vdd, "vdd")}
vsup vsup 0 {{vdd}}
xc0 xi xo xtal_c0
xxtal xi xo xtal_motional {preset}

.option {options}
.save {" ".join(VECTORS.values())}
.tran {step:g} {stop:g} {start:g} {step:g}
.end
"""


def crystal(folder):
    """Rm and Lm of the bench crystal, read from ngspice."""
    simulate(folder, "crystal", f"""\
records: the bench crystal's motional branch
.include {ROOT}/benches/lib/crystal.spice
xxtal a 0 xtal_motional
ra a 0 1
.control
op
let rm = @r.xxtal.rm[resistance]
let lm = @l.xxtal.lm[inductance]
print rm lm
.endc
.end
""")
    return fit.need(fit.printed(folder / "crystal.log"), "rm", "lm")


def record(folder, name, card, preset, step, stop, start, options):
    """Run one record and read it back; returns the data and the CPU seconds."""
    steps = int(STEP_SLACK * (stop - start) / step) + 1000
    text = deck(f"records: the model, {name}", card, preset, step, stop, start, options)
    cpu = simulate_raw(folder, name, text, len(VECTORS), steps)
    data = buildup.read_raw(folder / f"{name}.raw", VECTORS)
    (folder / f"{name}.raw").unlink()
    if data["t"][-1] < stop * (1 - 1e-9):
        raise xm.MeasureError(f"{name} ends at {data['t'][-1]:.6g} s")
    return data, cpu


def clock_valid(data, vdd, final_period):
    rises, falls = buildup.clock_edges(data["t"], data["clk"], vdd)
    valid = buildup.clock_valid_time(rises, falls, final_period, buildup.CLOCK_WINDOW, buildup.CLOCK_TOLERANCE,
                                     buildup.CLOCK_DUTY)
    if valid is None:
        raise xm.MeasureError("CLK is not valid over the record's last cycles")
    return valid


def build_up(data, vdd, rm, lm, log):
    """Figures of a build-up record, with the settling fit over its last part and the drive level, and its envelope."""
    t = data["t"]
    figures, envelope = buildup.measure(t, data["im"], data["clk"], vdd, rm, lm, REFERENCE_HZ, log,
                                        fit_from=t[-1] * (1 - FIT_SHARE))
    figures["drive_uw"] = 1e6 * rm * (1e-3 * figures["final_motional_ma"]) ** 2 / 2
    return figures, envelope


def pulling(folder, params, current):
    """Frequency change for the load capacitors scaled up and down together, ppm per % of them."""
    frequencies = []
    stop = PULL_CYCLES / 16e6
    for sign, name in ((-1, "pull_low"), (1, "pull_high")):
        scaled = dict(params)
        for key in ("load_xi", "load_xo"):
            scaled[key] = params[key] * (1 + sign * PULL_SHARE)
        card = xomodel.model_card(fit.MODEL_NAME, scaled)
        data, _ = record(folder, name, card, f"i0={current:.6g}", PULL_STEP_S, stop, 0.0, "method=trap")
        t = data["t"]
        frequencies.append(xm.frequency_hz(t, data["im"], 0.0, stop * (1 - PULL_MEASURED / PULL_CYCLES), t[-1]))
    return pull_ppm_per_pct(*frequencies, PULL_SHARE)


def pull_ppm_per_pct(low, high, share):
    """Frequency change in ppm per % of load capacitance, from runs with it scaled by 1 - share and 1 + share."""
    if not (low > 0 and high > 0 and 0 < share < 1):
        raise xm.MeasureError(f"pulling from {low} Hz and {high} Hz at a share of {share}")
    return 1e6 * (high / low - 1) / (2 * 100 * share)


def write_envelope(folder, tc, amplitude):
    rows = buildup.write_envelope(folder / "envelope.csv", tc, amplitude)
    print(f"envelope: {rows} rows in {folder / 'envelope.csv'}", file=sys.stderr)


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    def log(text):
        print(text, file=sys.stderr)

    params, report, card = fit.fitted_model(folder, detector=True)
    ready_model.build_logic(folder)
    log(f"model: gm {report['gm_ms']:.4g} mS, bias {report['bias_ua']:.4g} uA, detector rise "
        f"{report['detect_rise_mv']:.4g} mV and fall {report['detect_fall_mv']:.4g} mV")
    rm, lm = crystal(folder)

    step, stop, start, options = RUNS[mode]
    if mode == "transistor":
        data, cpu = record(folder, "record", card, TRANSISTOR_PRESET, step, stop, start, options)
    else:
        data, cpu = record(folder, "record", card, THERMAL_PRESET, *RUNS["thermal"])
    figures, (tc, amplitude) = build_up(data, vdd, rm, lm, log)
    write_envelope(folder, tc, amplitude)
    figures.update(buildup.ready_times(data["t"], data["amp_ok"], data["ready"], data["pin"], vdd,
                                       1e-6 * figures["clk_valid_us"]))

    if mode == "thermal":
        figures["pull_ppm_per_pct"] = pulling(folder, params, figures["final_motional_ma"] * 1e-3)
    elif mode == "fine":
        coarse = figures["clk_valid_us"] * 1e-6
        fine, fine_cpu = record(folder, "fine", card, THERMAL_PRESET, step, coarse + FINE_AFTER_S,
                                max(coarse - FINE_BEFORE_S, 0.0), options)
        cpu += fine_cpu
        # the final period of the coarse record, less the bias of its steps
        period = 1 / (REFERENCE_HZ * (1 + 1e-6 * figures["freq_error_corrected_ppm"]))
        valid = clock_valid(fine, vdd, period)
        figures = {"clk_valid_us": 1e6 * valid, "coarse_clk_valid_us": 1e6 * coarse,
                   "clk_valid_change_us": 1e6 * (valid - coarse)}
    log(f"records {mode}: cpu {cpu:.0f} s")
    for name, value in figures.items():
        xm.emit(name, value)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(RUNS)}")
    try:
        sys.exit(main(sys.argv[1]))
    except (SimulationError, xm.MeasureError, xomodel.FitError, KeyError) as error:
        sys.exit(f"records: {error}")
