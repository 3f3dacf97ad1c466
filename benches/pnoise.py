#!/usr/bin/env python3
"""Phase-noise floor of CLK, estimated from .noise at the operating point and the steady amplitude at XI.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so these
figures are an estimate, not a simulation of the oscillating circuit.
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noisefloor as nf  # noqa: E402
import xomeasure as xm  # noqa: E402
from spicerun import SPICEINIT, SimulationError, bench_head, simulate  # noqa: E402

PERIOD_S = 1 / 16e6

# peak motional current of the steady command, clean-clone CI run of 2b3ecd7
MOTIONAL_A = {"tt": 1.658e-3, "ss_cold": 1.441e-3, "ss_hot": 1.669e-3, "ff_hot": 2.004e-3, "fs_hot": 1.837e-3}

# transient from that preset; the last cycles give the amplitude at XI
CYCLES = 200
MEASURED_CYCLES = 50
# steady's limit: an envelope within 1% of equilibrium moves at under 15 1/s
RATE_LIMIT = 15.0

# the floor is read this far from the carrier, where the crystal's motional arm is over
# 200 kohm and the core's noise at XI no longer depends on it
OFFSET_HZ = 1e6
NEAR_SPAN_HZ = 2e6
NEAR_POINTS = 81
WIDE = "dec 20 1e5 1e9"

# the first inverter's output, where the second inverter decides
DECISION = "v(xslicer.b)"

# the lone res_high_po must make 4 kT R of noise within this share
RESISTOR_TOLERANCE = 0.02

GROUPS = {
    "core": "core transistor",
    "rb": "Rb",
    "source": "current source",
    "reference": "reference",
    "inverter": "slicer's first inverter",
    "slicer_bias": "slicer's bias",
    "slicer_other": "rest of the slicer",
    "crystal": "crystal",
    "board": "supply and clock load",
}


def classify(kind, path, device):
    block = path[0] if path else ""
    if block == "xcore":
        return "rb" if kind == "r" else "core"
    if block == "xisrc":
        return "source"
    if block == "xref":
        return "reference"
    if block == "xxtal":
        return "crystal"
    if block == "xslicer":
        inner = path[1] if len(path) > 1 else ""
        if inner in ("xn11", "xn12", "xp11", "xp12"):
            return "inverter"
        if inner.startswith(("xrf", "xnr", "xpr")):
            return "slicer_bias"
        return "slicer_other"
    return "board"


def resistor_deck():
    return f"""\
res_high_po thermal noise against 4kTR
.include {os.environ["SIGNOFF_HEADER"]}
* KLU, ngspice's default solver, stops .noise with an error
.option sparse
iin 0 n dc 1u ac 1
xr n 0 0 sky130_fd_pr__res_high_po w=0.35 l=160

.control
op
let resistance = v(n) / 1u
echo "$&resistance" > resistor.txt
noise v(n) iin dec 1 1e6 1e6
setplot noise1
let density = onoise_spectrum
echo "$&density" >> resistor.txt
.endc
.end
"""


def transient_deck(current, data_name):
    head = bench_head(f"xo16m amplitude at XI from a motional current of {current:.6g} A",
                      f"xxtal xi xo xtal_motional i0={current:.6g}")
    stop, start = CYCLES * PERIOD_S, (CYCLES - MEASURED_CYCLES) * PERIOD_S
    return head + f"""\
.option method=trap
.save v(xi) {DECISION} i(v.xxtal.vpre)

.control
tran 200p {stop:.6g} {start:.6g}
wrdata {data_name} v(xi) {DECISION} i(v.xxtal.vpre)
.endc
.end
"""


def noise_deck(carrier):
    low, high = carrier - NEAR_SPAN_HZ, carrier + NEAR_SPAN_HZ
    near = f"lin {NEAR_POINTS} {low:.9g} {high:.9g}"
    head = bench_head("xo16m noise at the slicer's decision point and at XI, operating point",
                      "xxtal xi xo xtal_motional")
    return head + f"""\
iin 0 xi dc 0 ac 1
* KLU, ngspice's default solver, stops .noise with an error
.option sparse

.control
op
let bias = v(xi)
echo "$&bias" > bias.txt
set wr_singlescale
set wr_vecnames
noise {DECISION} iin {near} 1
setplot noise1
wrdata decision_near.txt all
noise v(xi) iin {near} 1
setplot noise3
wrdata pin_near.txt all
noise {DECISION} iin {WIDE}
setplot noise5
wrdata decision_wide.txt onoise_spectrum
ac {near}
let gain = mag({DECISION} / v(xi))
wrdata gain_near.txt gain
ac {WIDE}
let gain = mag({DECISION} / v(xi))
wrdata gain_wide.txt gain
.endc
.end
"""


def read_numbers(path, count):
    if not path.is_file():
        raise nf.NoiseError(f"no {path}")
    try:
        values = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise nf.NoiseError(f"{path} holds a word that is not a number") from None
    if len(values) != count:
        raise nf.NoiseError(f"{path} holds {len(values)} numbers, not {count}")
    return values


def uses_sparse(folder, name):
    log = (folder / f"{name}.log").read_text(errors="replace")
    if "Using SPARSE" not in log:
        raise nf.NoiseError(f"{name}: ngspice did not use the sparse solver")


def check_resistor(folder, celsius):
    simulate(folder, "resistor", resistor_deck())
    uses_sparse(folder, "resistor")
    resistance, density = read_numbers(folder / "resistor.txt", 2)
    ratio = density / nf.thermal_density(resistance, celsius)
    print(f"resistor: {resistance / 1e3:.2f} kohm, {1e9 * density:.3f} nV/sqrt(Hz), "
          f"{ratio:.4f} of sqrt(4kTR) at {celsius:g} C", file=sys.stderr)
    return ratio


def amplitude(folder, current):
    simulate(folder, "pin", transient_deck(current, "pin.txt"))
    data = xm.load_wrdata(folder / "pin.txt", ["xi", "decision", "im"])
    t = data["t"]
    stop, start = CYCLES * PERIOD_S, (CYCLES - MEASURED_CYCLES) * PERIOD_S
    start, stop = xm.record_window(t, start, stop, 0.01 * PERIOD_S)

    carrier = xm.frequency_hz(t, data["xi"], xm.window_mean(t, data["xi"], start, stop), start, stop)
    _, fall, both = nf.edge_amplitudes(t, data["xi"], carrier, start, stop)
    *_, decision = nf.edge_amplitudes(t, data["decision"], carrier, start, stop)
    _, swing = xm.cycle_amplitudes(t, data["xi"], start, stop)
    centres, motional = xm.cycle_amplitudes(t, data["im"], start, stop)
    return {
        "carrier": carrier,
        "fall": fall,
        "both": both,
        "decision": decision,
        "swing": float(swing.mean()),
        "mean": xm.window_mean(t, data["xi"], start, stop),
        "motional": float(motional.mean()),
        "rate": xm.growth_rate(centres, motional),
    }


def analyse(folder, carrier, amplitudes):
    """Figures of the noise run's tables in folder, at the carrier and the amplitudes of the transient."""
    near = nf.read_table(folder / "decision_near.txt")
    pin = nf.read_table(folder / "pin_near.txt")
    gain = nf.read_table(folder / "gain_near.txt")
    wide = nf.read_table(folder / "decision_wide.txt")
    wide_gain = nf.read_table(folder / "gain_wide.txt")
    frequency = near["frequency"]
    for first, second in ((near, pin), (near, gain), (wide, wide_gain)):
        if first["frequency"].shape != second["frequency"].shape or \
                not (abs(second["frequency"] / first["frequency"] - 1) < 1e-9).all():
            raise nf.NoiseError("two sweeps that must match differ in frequency")

    # decision point, referred to XI through the small-signal gain at each frequency
    squared_gain = nf.column(gain, "gain") ** 2
    decision = nf.column(near, "onoise_spectrum") ** 2
    groups = nf.group_densities(near, classify)
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise nf.NoiseError(f"devices in unknown groups {sorted(unknown)}")
    density = nf.sideband_mean(frequency, decision / squared_gain, carrier, OFFSET_HZ)
    shares = {key: nf.sideband_mean(frequency, groups.get(key, 0 * decision) / squared_gain, carrier, OFFSET_HZ)
              / density for key in GROUPS}
    pin_density = nf.sideband_mean(frequency, nf.column(pin, "onoise_spectrum") ** 2, carrier, OFFSET_HZ)
    decision_density = nf.sideband_mean(frequency, decision, carrier, OFFSET_HZ)
    gain_at_carrier = math.sqrt(float(nf.log_interpolate(frequency, squared_gain, carrier)[0]))

    # sampling: both edges fold in the odd harmonics, and a rising edge alone every harmonic and
    # the slicer's noise at the offset itself, which shifts its trip point and so moves the
    # two edges apart; that slow noise is referred through the gain at the offset
    wide_frequency, wide_density = wide["frequency"], nf.column(wide, "onoise_spectrum") ** 2
    wide_squared_gain = nf.column(wide_gain, "gain") ** 2
    odd, odd_count = nf.harmonic_sum(wide_frequency, wide_density, carrier, range(3, 1000, 2))
    every, every_count = nf.harmonic_sum(wide_frequency, wide_density, carrier, range(2, 1000))
    offset = float(nf.log_interpolate(wide_frequency, wide_density / wide_squared_gain, OFFSET_HZ)[0])
    both_edges = density + odd / gain_at_carrier ** 2
    rising_edges = density + every / gain_at_carrier ** 2 + offset / 2
    print(f"sampling: {odd_count} odd and {every_count} further harmonics inside the sweep", file=sys.stderr)

    figures = {
        "slicer_gain": gain_at_carrier,
        "input_noise_nv": 1e9 * math.sqrt(density),
        "pin_noise_nv": 1e9 * math.sqrt(pin_density),
        "decision_noise_uv": 1e6 * math.sqrt(decision_density),
    }
    for key in GROUPS:
        figures[f"share_{key}_pct"] = 100 * shares[key]
    figures["jitter_density_fs"] = 1e15 * nf.jitter_density(density, amplitudes["both"], carrier)
    figures["floor_dbc"] = nf.floor_dbc(density, amplitudes["both"])
    figures["pin_floor_dbc"] = nf.floor_dbc(pin_density, amplitudes["both"])

    # the first inverter slews, so its output moves slower than the small-signal gain says
    figures["decision_slope_ratio"] = amplitudes["decision"] / (gain_at_carrier * amplitudes["both"])
    figures["decision_floor_dbc"] = nf.floor_dbc(decision_density, amplitudes["decision"])
    figures["folded_floor_dbc"] = nf.floor_dbc(both_edges, amplitudes["both"])
    # CLK rises as XI falls, through three inversions
    figures["rising_floor_dbc"] = nf.floor_dbc(rising_edges, amplitudes["fall"])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    celsius = float(os.environ["SIGNOFF_TEMP"])
    if corner not in MOTIONAL_A:
        print(f"pnoise: no steady motional current for corner {corner}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    ratio = check_resistor(folder, celsius)
    xm.emit("resistor_noise_ratio", ratio)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        print(f"pnoise: res_high_po makes {ratio:.3g} of its thermal noise: no figure", file=sys.stderr)
        return 1

    amplitudes = amplitude(folder, MOTIONAL_A[corner])
    xm.emit("motional_ma", 1e3 * amplitudes["motional"])
    xm.emit("envelope_rate", amplitudes["rate"])
    xm.emit("carrier_mhz", 1e-6 * amplitudes["carrier"])
    xm.emit("xi_mean_mv", 1e3 * amplitudes["mean"])
    xm.emit("xi_swing_mv", 1e3 * amplitudes["swing"])
    xm.emit("xi_amplitude_mv", 1e3 * amplitudes["both"])
    xm.emit("decision_amplitude_v", amplitudes["decision"])
    if abs(amplitudes["rate"]) > RATE_LIMIT:
        print(f"pnoise: the envelope moves at {amplitudes['rate']:+.3g} 1/s, more than {RATE_LIMIT:g} 1/s "
              "from steady: no figure", file=sys.stderr)
        return 1

    simulate(folder, "noise", noise_deck(amplitudes["carrier"]))
    uses_sparse(folder, "noise")
    xm.emit("xi_bias_mv", 1e3 * read_numbers(folder / "bias.txt", 1)[0])
    for name, value in analyse(folder, amplitudes["carrier"], amplitudes).items():
        xm.emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, nf.NoiseError, xm.MeasureError, KeyError, OSError) as error:
        sys.exit(f"pnoise: {error}")
