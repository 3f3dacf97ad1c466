#!/usr/bin/env python3
"""Steady oscillation of the whole circuit: duty cycle, supply current, drive level and frequency."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import buildup  # noqa: E402
import xomeasure as xm  # noqa: E402
from spicerun import SPICEINIT, SimulationError, bench_head, simulate  # noqa: E402

PERIOD_S = 1 / 16e6
# the crystal's resonance with its 3 pF shunt and the 10 pF load,
# 1 / (2 pi sqrt(Lm Cm Ce / (Cm + Ce))) with Ce = C0 + CL, 19.8 mH and 5 fF:
# 15.9987494 MHz, rounded to 1 Hz
REFERENCE_HZ = 15.998749e6

# Every run holds the pins near their oscillating means through the operating point, and
# they recover through Rb with a time constant near 2.5 us. From the means of the run before,
# a steady run starts within a few mV of them: in freq's runs at tt and ff_hot the envelope
# rate after 50 cycles was within 1.6 1/s of its value after 200. The slicer's coupling
# settles more slowly, and over cycles 50 to 150 CLK ran up to 1.2 ppm off the motional
# current against 0.1 ppm over 200 to 300, so freq's runs keep the 200 cycles, and freq
# measures its last search run.
CYCLES = {"steady": 150, "freq": 300}
MEASURED_CYCLES = 100

# Near equilibrium the envelope relaxes at a rate of at least Rm / (2 Lm), 1500 1/s, per
# unit of relative amplitude error (about 2700 1/s at tt). A run within 1% of equilibrium
# therefore grows or decays at under 15 1/s, which is a drift of under 0.0094% over the
# measured cycles.
RELAXATION_RATE = 1500.0
AMPLITUDE_TOLERANCE = 0.01
RATE_TOLERANCE = AMPLITUDE_TOLERANCE * RELAXATION_RATE
DRIFT_LIMIT_PCT = 100 * RATE_TOLERANCE * MEASURED_CYCLES * PERIOD_S

# search
# The motional current is preset at its peak, where the pins sit at their means, and the
# pins and the detector's peak are held through the operating point, in the first run at
# the typical corner's means and then at the means of the run before. A run whose pins
# then move further than this still carried a bias transient.
SEARCH_RUNS = 6
FIRST_CURRENT_A = 1.65e-3
FIRST_PINS = (0.535, 0.535, 0.995)
PIN_TOLERANCE_V = 0.01
LARGEST_STEP = 1.5
# relaxation rate of the first step, before two runs measure it
FIRST_RELAXATION_RATE = 2700.0
# two runs closer than this in amplitude give no relaxation rate
RELAXATION_SPAN = 0.01

# CLK must run at the motional current's own frequency over the measured cycles
FOLLOW_PPM = 1.0


# KLU takes about 18% less CPU than ngspice's own solver. Its operating point failed at
# ss_cold from the circuit's own state, but with the pins held it converged at every corner.
# ngspice's own step control, at most 200 ps: at tt a held run at 100 ps read the duty cycle
# 0.05 points lower and the envelope 12 1/s faster, 0.45% of amplitude at equilibrium.
# freq tightens the truncation-error control, because at the default CLK's edges came 20 ps
# rms off a straight line against the motional current at tt, and at trtol=1 2 ps, for 27%
# more CPU.
TRAN = "tran 200p {stop} {start}"
INTEGRATION = {"steady": "method=trap klu", "freq": "method=trap klu trtol=1"}

VECTORS = {"im": "i(v.xxtal.vpre)", "clk": "v(clk)", "isup": "i(vsup)", "xi": "v(xi)", "xo": "v(xo)",
           "ready": "v(ready)", "hold": "v(xdetect.hold)"}

# The logic holds READY, and the detector its peak, from the first instant: the motional
# current steps in at t = 0, so a detector at rest would clear READY and stop CLK. The
# flops' storage nodes take READY's state, and the detector's hold node the mean of the
# run before, as the pins do.
LOGIC = ("xo_ready_run: the synchroniser, the READY and enable flops, both clock gates and the "
         "gates of rst_n and the slicer's switches. The counter is left out: once READY is high "
         "its clock gate is shut and it is idle.")
READY_PRESETS = ROOT / "benches" / "lib" / "ready_presets.spice"
DETECTOR_RUNNING = {"xdetect.ready": "{vdd}", "xdetect.out1": "0", "xdetect.out2": "{vdd}",
                    "xdetect.okb": "0", "amp_ok": "{vdd}"}


def presets(hold):
    """.ic lines of READY's state and of the detector above its threshold, its hold node at hold."""
    held = dict(DETECTOR_RUNNING, **{"xdetect.hold": f"{hold:.6g}"})
    lines = [".param running=1", f".include {READY_PRESETS}",
             f".ic {' '.join(f'v({node})={level}' for node, level in held.items())}"]
    return "\n".join(lines) + "\n"


class SearchError(Exception):
    pass


@dataclass
class Point:
    current: float
    pins: tuple | None
    amplitude: float
    rate: float
    xi: float
    xo: float
    hold: float = None
    drift: float = 0.0
    window: tuple = None
    data: dict = None

    @property
    def settled(self):
        """The pins were held at earlier means and stayed there."""
        return self.pins is not None and max(abs(self.xi - self.pins[0]), abs(self.xo - self.pins[1])) <= PIN_TOLERANCE_V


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
    return low.current + share * (high.current - low.current)


def next_current(points):
    pair = bracket(points)
    if pair:
        return interpolate(*pair)

    # no bracket yet: step from the run nearest equilibrium along the relaxation slope
    nearest = min(points, key=lambda p: abs(p.rate))
    relaxation = relaxation_rate(points) or FIRST_RELAXATION_RATE
    factor = np.exp(nearest.rate / max(relaxation, RELAXATION_RATE))
    factor = min(max(factor, 1 / LARGEST_STEP), LARGEST_STEP)
    return nearest.current * factor


def relaxation_rate(points):
    """Fall of the envelope rate per unit of ln(amplitude), from the two settled runs furthest
    apart, or None."""
    points = [p for p in points if p.settled]
    if not points:
        return None
    low = min(points, key=lambda p: p.amplitude)
    high = max(points, key=lambda p: p.amplitude)
    if high.amplitude < low.amplitude * (1 + RELAXATION_SPAN):
        return None
    return (low.rate - high.rate) / np.log(high.amplitude / low.amplitude)


def search(measure, first=FIRST_CURRENT_A, pins=FIRST_PINS, runs=SEARCH_RUNS):
    """Run of settled pins whose envelope is within the amplitude tolerance of equilibrium.

    measure(current, pins) simulates from a motional current preset with the pins and the
    detector's peak held through the operating point, and returns a Point.
    """
    points = []
    current = first
    for _ in range(runs):
        point = measure(current, pins)
        points.append(point)
        if point.settled and abs(point.rate) <= RATE_TOLERANCE:
            return point, points
        current = next_current(points)
        if not np.isfinite(current) or current <= 0:
            raise SearchError(f"search stepped to a preset of {current} A")
        pins = (point.xi, point.xo, point.hold)
    raise SearchError(f"no run of settled pins within {RATE_TOLERANCE:g} 1/s of equilibrium in {runs} runs")


def window(bench):
    """Start and stop of the measured cycles of a run of the steady or freq command."""
    cycles = CYCLES[bench]
    return (cycles - MEASURED_CYCLES) * PERIOD_S, cycles * PERIOD_S


def deck(current, pins, mode, data_name, start, stop):
    vectors = " ".join(VECTORS.values())
    held = f".ic v(xi)={pins[0]:.6g} v(xo)={pins[1]:.6g}\n" + presets(pins[2])
    head = bench_head(f"xo16m steady oscillation from a motional current of {current:.6g} A",
                      f"xxtal xi xo xtal_motional i0={current:.6g}")
    return head + f"""\
{held}
.option {INTEGRATION[mode]}
.save {vectors}

.control
{TRAN.format(stop=f"{stop:.6g}", start=f"{start:.6g}")}
wrdata {data_name} {vectors}
let rm = @r.xxtal.rm[resistance]
echo "$&rm" > {data_name}.rm
.endc
.end
"""


def resistance(path):
    if not path.is_file():
        raise xm.MeasureError(f"no {path}")
    try:
        value = float(path.read_text().split()[0])
    except (ValueError, IndexError):
        raise xm.MeasureError(f"{path} holds no number") from None
    if not value > 0:
        raise xm.MeasureError(f"{path}: motional resistance {value}")
    return value


class Bench:
    def __init__(self, mode, folder):
        self.mode = mode
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0

    def run(self, current, pins, name):
        start, stop = window(self.mode)
        self.cpu += simulate(self.folder, name, deck(current, pins, self.mode, f"{name}.txt", start, stop))
        data = xm.load_wrdata(self.folder / f"{name}.txt", list(VECTORS))
        data["rm"] = resistance(self.folder / f"{name}.txt.rm")
        t = data["t"]
        start, stop = xm.record_window(t, start, stop, 0.01 * PERIOD_S, f"{name}: record")
        tc, amplitude = xm.cycle_amplitudes(t, data["im"], start, stop)
        return Point(current, pins, float(amplitude.mean()), xm.growth_rate(tc, amplitude),
                     xm.window_mean(t, data["xi"], start, stop), xm.window_mean(t, data["xo"], start, stop),
                     xm.window_mean(t, data["hold"], start, stop), xm.drift_pct(tc, amplitude), (start, stop), data)

    def measure(self, current, pins):
        self.runs += 1
        point = self.run(current, pins, f"search_{self.runs}")
        print(f"search: preset {1e3 * current:.5g} mA, pins held at {pins[0]:.4f} / {pins[1]:.4f} V; "
              f"motional {1e3 * point.amplitude:.5g} mA, envelope {point.rate:+.4g} 1/s, "
              f"pins {point.xi:.4f} / {point.xo:.4f} V", file=sys.stderr)
        return point


def running(data, vdd, start, stop, mode):
    """READY stayed high and CLK rose once in every motional cycle of the measured window."""
    t = data["t"]
    keep = (t >= start) & (t <= stop)
    lowest = float(data["ready"][keep].min())
    counts = xm.edges_per_cycle(t, data["im"], 0.0, data["clk"], vdd / 2, start, stop)
    wrong = int(np.count_nonzero(counts != 1))
    print(f"{mode}: READY at least {lowest:.3f} V; CLK rose once in {counts.size - wrong} of {counts.size} "
          "motional cycles", file=sys.stderr)
    if lowest < vdd / 2 or wrong:
        print(f"{mode}: READY fell or CLK missed a cycle in the measured window: no figure", file=sys.stderr)
        return False
    return True


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    print(f"logic: {LOGIC}", file=sys.stderr)
    bench = Bench(mode, folder)
    point, points = search(bench.measure)
    relaxation = relaxation_rate(points)
    if relaxation is None:
        print("relaxation rate: not measured, every run within "
              f"{100 * RELAXATION_SPAN:g}% in amplitude", file=sys.stderr)
    elif relaxation < RELAXATION_RATE:
        print(f"{mode}: the envelope relaxes at {relaxation:.4g} 1/s, slower than the {RELAXATION_RATE:g} 1/s "
              "that the tolerances assume: no figure", file=sys.stderr)
        return 1
    else:
        print(f"relaxation rate: {relaxation:.4g} 1/s", file=sys.stderr)

    print(f"{mode}: preset {1e3 * point.current:.5g} mA after {bench.runs} search runs; cpu {bench.cpu:.0f} s",
          file=sys.stderr)

    xm.emit("drift_pct", abs(point.drift))
    xm.emit("motional_ma", 1e3 * point.amplitude)
    xm.emit("drive_uw", 1e6 * point.data["rm"] * point.amplitude ** 2 / 2)
    if abs(point.drift) > DRIFT_LIMIT_PCT:
        print(f"{mode}: envelope drifts {point.drift:+.3g}% over the last {MEASURED_CYCLES} cycles, "
              f"more than {DRIFT_LIMIT_PCT:.2g}%: no figure", file=sys.stderr)
        return 1

    data, (start, stop) = point.data, point.window
    t, clk = data["t"], data["clk"]
    if not running(data, vdd, start, stop, mode):
        return 1
    if mode == "freq":
        clock = xm.fitted_frequency_hz(t, clk, vdd / 2, start, stop)
        motional = xm.fitted_frequency_hz(t, data["im"], 0.0, start, stop)
        follow = 1e6 * (clock / motional - 1)
        xm.emit("clk_follow_ppm", abs(follow))
        if abs(follow) > FOLLOW_PPM:
            print(f"freq: CLK runs {follow:+.3g} ppm off the motional current, more than {FOLLOW_PPM:g} ppm: "
                  "no figure", file=sys.stderr)
            return 1
        # the trapezoidal rule slows a resonance by (w h)^2 / 12 at each step h, 34 ppm at
        # 200 ps; CLK and the motional current alike, so only the figure is corrected
        bias = buildup.step_bias(t, clock, start, stop)
        xm.emit("step_bias_ppm", 1e6 * bias)
        xm.emit("freq_error_ppm", 1e6 * (clock / (1 - bias) / REFERENCE_HZ - 1))
    else:
        supply = xm.window_mean(t, data["isup"], start, stop)
        xm.emit("duty_pct", xm.duty_pct(t, clk, vdd / 2, start, stop))
        xm.emit("supply_ua", 1e6 * abs(supply))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in INTEGRATION:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(INTEGRATION)}")
    try:
        sys.exit(main(sys.argv[1]))
    except (SimulationError, SearchError, xm.MeasureError, KeyError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")
