#!/usr/bin/env python3
"""Steady oscillation of the whole circuit: duty cycle, supply current and frequency."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import xomeasure as xm  # noqa: E402

PERIOD_S = 1 / 16e6
# the crystal's resonance with its 3 pF shunt and the 10 pF load,
# 1 / (2 pi sqrt(Lm Cm Ce / (Cm + Ce))) with Ce = C0 + CL, 19.8 mH and 5 fF:
# 15.9987494 MHz, rounded to 1 Hz
REFERENCE_HZ = 15.998749e6

# final run
CYCLES = 300
MEASURED_CYCLES = 100
DRIFT_LIMIT_PCT = 0.5

# search runs
# The pin bias takes about 3 us to follow a preset, so the envelope slope is read
# from 6 to 10 us; earlier it still carries the bias transient.
SEARCH_CYCLES = 160
SEARCH_SKIP_CYCLES = 96
SEARCH_RUNS = 6
FIRST_PRESET_V = 3000.0
# Near equilibrium the envelope rate falls by at least Rm / (2 Lm), 1500 1/s, per unit
# of relative amplitude (2700 1/s at tt), so 30 1/s is an amplitude within 2%.
RELAXATION_RATE = 1500.0
RATE_TOLERANCE = 30.0
LARGEST_STEP = 2.0

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

OPTIONS = {
    # ngspice's own step control
    "steady": ("tran 100p {stop}", "method=trap"),
    # the trapezoidal rule at the step the xtalring bench checks for freq
    "freq": ("tran 40p {stop} 0 40p", "method=trap"),
}

VECTORS = {"im": "i(v.xxtal.vpre)", "clk": "v(clk)", "isup": "i(vsup)"}


class SimulationError(Exception):
    pass


class SearchError(Exception):
    pass


@dataclass
class Point:
    preset: float
    amplitude: float
    rate: float


def bracket(points):
    """Closest pair of runs whose envelopes grow and decay, or None."""
    growing = [p for p in points if p.rate > 0]
    decaying = [p for p in points if p.rate < 0]
    if not growing or not decaying:
        return None
    return min(growing, key=lambda p: p.rate), max(decaying, key=lambda p: p.rate)


def interpolate(low, high):
    """Preset of zero envelope slope, linear between two runs of opposite slope."""
    if low.rate * high.rate >= 0:
        raise SearchError("the two runs do not bracket the equilibrium")
    if high.amplitude == low.amplitude:
        raise SearchError("two runs of opposite slope at one amplitude")
    amplitude = low.amplitude + low.rate * (high.amplitude - low.amplitude) / (low.rate - high.rate)
    share = (amplitude - low.amplitude) / (high.amplitude - low.amplitude)
    return low.preset + share * (high.preset - low.preset)


def next_preset(points):
    pair = bracket(points)
    if pair:
        return interpolate(*pair)

    # no bracket yet: step from the run nearest equilibrium along the relaxation slope
    nearest = min(points, key=lambda p: abs(p.rate))
    factor = 1 + nearest.rate / RELAXATION_RATE
    factor = min(max(factor, 1 / LARGEST_STEP), LARGEST_STEP)
    return nearest.preset * factor


def search(measure, first=FIRST_PRESET_V, runs=SEARCH_RUNS):
    """Preset of the motional capacitor at which the envelope neither grows nor decays.

    measure(preset) returns the envelope's mean amplitude and growth rate (1/s) of a short run.
    """
    points = []
    preset = first
    for _ in range(runs):
        amplitude, rate = measure(preset)
        points.append(Point(preset, amplitude, rate))
        if abs(rate) <= RATE_TOLERANCE:
            return preset, points
        preset = next_preset(points)
        if not np.isfinite(preset) or preset <= 0:
            raise SearchError(f"search stepped to a preset of {preset}")

        # a bracket that the last run did not narrow gives the same preset again,
        # and the simulation would repeat exactly
        if any(point.preset == preset for point in points):
            break
    pair = bracket(points)
    if pair is None:
        raise SearchError(f"no run decayed or none grew in {runs} runs")
    return interpolate(*pair), points


def envelope(path, names, t_start, t_stop):
    data = xm.load_wrdata(path, names)
    return data, xm.cycle_amplitudes(data["t"], data["im"], t_start, t_stop)


def deck(preset, stop, mode, data_name, names):
    tran, options = OPTIONS[mode]
    vectors = " ".join(VECTORS[name] for name in names)
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    return f"""\
xo16m steady oscillation from a motional preset of {preset:.6g} V
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/benches/lib/board.spice
.include {ROOT}/benches/lib/crystal.spice
.include {ROOT}/benches/lib/dut.spice

vsup vsup 0 {{vdd}}
xc0 xi xo xtal_c0
xxtal xi xo xtal_motional vc0={preset:.6g}

.option {options}
.save {vectors}

.control
{tran.format(stop=f"{stop:.6g}")}
wrdata {data_name} {vectors}
.endc
.end
"""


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


class Bench:
    def __init__(self, mode, folder):
        self.mode = mode
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0

    def measure(self, preset):
        self.runs += 1
        name = f"search_{self.runs}"
        stop = SEARCH_CYCLES * PERIOD_S
        self.cpu += simulate(self.folder, name, deck(preset, stop, "steady", f"{name}.txt", ["im"]))
        _, (tc, amplitude) = envelope(self.folder / f"{name}.txt", ["im"], SEARCH_SKIP_CYCLES * PERIOD_S, stop)
        rate = xm.growth_rate(tc, amplitude)
        print(f"search: preset {preset:.5g} V, motional {1e3 * amplitude.mean():.5g} mA, "
              f"envelope {rate:+.4g} 1/s", file=sys.stderr)
        return float(amplitude.mean()), rate

    def final(self, preset):
        stop = CYCLES * PERIOD_S
        start = (CYCLES - MEASURED_CYCLES) * PERIOD_S
        names = list(VECTORS)
        self.cpu += simulate(self.folder, self.mode, deck(preset, stop, self.mode, f"{self.mode}.txt", names))
        data, (tc, amplitude) = envelope(self.folder / f"{self.mode}.txt", names, start, stop)
        return data, start, stop, xm.drift_pct(tc, amplitude)


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    bench = Bench(mode, folder)
    preset, _ = search(bench.measure)
    search_cpu = bench.cpu
    data, start, stop, drift = bench.final(preset)
    print(f"{mode}: preset {preset:.5g} V; cpu {search_cpu:.0f} s search, "
          f"{bench.cpu - search_cpu:.0f} s final run", file=sys.stderr)

    xm.emit("drift_pct", abs(drift))
    if abs(drift) > DRIFT_LIMIT_PCT:
        print(f"{mode}: envelope drifts {drift:+.3g}% over the last {MEASURED_CYCLES} cycles, "
              f"more than {DRIFT_LIMIT_PCT}%: no figure", file=sys.stderr)
        return 1

    t, clk = data["t"], data["clk"]
    if mode == "freq":
        frequency = xm.frequency_hz(t, clk, vdd / 2, start, stop)
        xm.emit("freq_error_ppm", 1e6 * (frequency / REFERENCE_HZ - 1))
    else:
        supply = xm.window_mean(t, data["isup"], start, stop)
        xm.emit("duty_pct", xm.duty_pct(t, clk, vdd / 2, start, stop))
        xm.emit("supply_ua", 1e6 * abs(supply))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in OPTIONS:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(OPTIONS)}")
    try:
        sys.exit(main(sys.argv[1]))
    except (SimulationError, SearchError, xm.MeasureError, KeyError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")
