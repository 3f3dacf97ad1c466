#!/usr/bin/env python3
"""Run the pnoise bench at each corner and write the phase-noise report.

usage: phase_noise.py CONFIG REPORT
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
from pnoise import GROUPS, MOTIONAL_A, OFFSET_HZ  # noqa: E402
from revision import revision  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NEEDED = ("resistor_noise_ratio", "motional_ma", "xi_mean_mv", "xi_swing_mv", "xi_amplitude_mv", "xi_bias_mv",
          "input_noise_nv", "jitter_density_fs", "floor_dbc", "pin_floor_dbc", "decision_slope_ratio",
          "decision_floor_dbc", "folded_floor_dbc", "rising_floor_dbc")
# groups named in the table
LEAST_SHARE_PCT = 1.0


class ReportError(Exception):
    pass


def corners(config):
    """Corners of config and of every file it includes, by name."""
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    if "include" in data:
        found.update(corners(data["include"]))
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def figures(log):
    """The "name = number" lines of a bench log; a name printed twice is an error."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise ReportError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{name} = {value} is not a number") from None
    missing = [name for name in NEEDED if name not in found]
    missing += [f"share_{key}_pct" for key in GROUPS if f"share_{key}_pct" not in found]
    if missing:
        raise ReportError(f"no {', '.join(missing)}")
    return found


def dominant(values):
    shares = sorted(((values[f"share_{key}_pct"], GROUPS[key]) for key in GROUPS), reverse=True)
    named = [f"{name} {share:.1f}%" for share, name in shares if share >= LEAST_SHARE_PCT]
    return ", ".join(named) or f"none above {LEAST_SHARE_PCT:g}%"


def describe(corner):
    passives = f", res and cap {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C{passives}"


def run(config, corner):
    out = ROOT / "build" / "pnoise" / corner
    command = ["signoff", "sim", config, "pnoise", "--corner", corner, "--samples", "0", "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "pnoise" / f"{corner}.log").write_text(result.stdout + result.stderr)
    log = out / "spec" / "pnoise" / corner / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise ReportError(f"signoff sim failed at {corner}; see build/pnoise/{corner}.log")
    return figures(log.read_text())


def report(config, commit, results, known):
    offset = f"{OFFSET_HZ / 1e6:g} MHz"
    inverter = [values["share_inverter_pct"] for values in results.values()]
    core_margin = min(values["floor_dbc"] - values["pin_floor_dbc"] for values in results.values())
    swing_error = max(abs(values["xi_amplitude_mv"] / values["xi_swing_mv"] - 1) for values in results.values())
    resistor_error = max(abs(values["resistor_noise_ratio"] - 1) for values in results.values())
    tt = results["tt"]
    lines = [
        "# Phase-noise floor",
        "",
        "The phase noise of CLK far from the carrier is set by white noise at the slicer's decision point, "
        "the output of its first inverter, divided by the slope of the signal there. Near the carrier the "
        "crystal filters the core's noise and the oscillator's own loop sets the phase noise, which this "
        f"report does not cover. Every figure below is an estimate from .noise at the operating point, "
        f"read {offset} from the carrier. ngspice has no periodic noise analysis and its devices make no "
        "noise in a transient, so no simulation of the oscillating circuit stands behind these numbers.",
        "",
        "## Results",
        "",
        f"Written by tools/phase_noise.py (`make phase-noise`) from `signoff sim {config} pnoise --corner C "
        f"--samples 0 --out build/pnoise/C` at each corner, on commit {commit}. xo_ref, xo_isrc and xo_core "
        "are simulated as Magic extracts them, and xo_cload and xo_slicer as schematics.",
        "",
        "| Corner | Conditions | Amplitude at XI (mV) | Noise at the slicer input (nV/sqrt(Hz)) "
        "| Dominant contributors | Jitter density (fs/sqrt(Hz)) | Estimated L floor (dBc/Hz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, values in results.items():
        lines.append(f"| {name} | {describe(known[name])} | {values['xi_amplitude_mv']:.0f} "
                     f"| {values['input_noise_nv']:.1f} | {dominant(values)} "
                     f"| {values['jitter_density_fs']:.2f} | {values['floor_dbc']:.1f} |")
    lines += [
        "",
        f"The first inverter of the slicer contributes {min(inverter):.1f}% to {max(inverter):.1f}% of the "
        "noise at the decision point. The core, its bias resistor Rb, the current source and the reference "
        f"together put a floor at least {core_margin:.0f} dB lower at every corner (the noise at XI alone, in "
        "the second table), so the slicer and not the core sets the far-out phase noise of CLK.",
        "",
        "The second table gives the other readings of the same runs. The column for the slope at node b "
        "compares the slope of the first inverter's output in the transient with the small-signal gain "
        "times the slope at XI.",
        "",
        "| Corner | Motional current, peak (mA) | L from the noise at XI alone (dBc/Hz) "
        "| Slope at node b over its small-signal value | L from the slope at node b (dBc/Hz) "
        "| Both edges, harmonics folded (dBc/Hz) | Rising edges only (dBc/Hz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, values in results.items():
        lines.append(f"| {name} | {values['motional_ma']:.3f} | {values['pin_floor_dbc']:.1f} "
                     f"| {values['decision_slope_ratio']:.2f} | {values['decision_floor_dbc']:.1f} "
                     f"| {values['folded_floor_dbc']:.1f} | {values['rising_floor_dbc']:.1f} |")
    lines += [
        "",
        "## Method",
        "",
        "The bench (benches/pnoise.py, a command bench of signoff/records/pnoise.toml) runs three decks at "
        "each corner with signoff's models and netlists.",
        "",
        "1. A lone res_high_po of 0.35 x 160 um carries 1 uA, and its .noise density must be sqrt(4kTR) "
        "within 2% at the corner's temperature, with R read from the operating point, or the bench gives "
        f"no figure. In these runs it was within {100 * resistor_error:.2g}% at every corner.",
        "2. A transient of 200 cycles starts from a motional current preset at the peak that the steady "
        "command measured in the clean-clone CI run of 2b3ecd7. Over the last 50 "
        "cycles the envelope must move at under 15 1/s, steady's own limit for a run within 1% of "
        "equilibrium. The amplitude at XI is the slope at each crossing of its mean divided by 2 pi f0, "
        "averaged as 1 / slope^2 over the rising and falling edges, which is how the noise at each crossing "
        f"adds up. It is within {100 * swing_error:.1f}% of half the peak-to-peak swing at every corner.",
        "3. .noise with the crystal in place (motional arm and C0) is taken at the DC operating point, "
        f"from f0 - 2 MHz to f0 + 2 MHz and from 100 kHz to 1 GHz, with the output at node b (v(xslicer.b)) "
        "and at XI. The input is a current source into XI, so ngspice's inoise is a current and is not used. "
        "The density at b is referred to XI through |v(b) / v(xi)| from an .ac of the same source at each "
        f"frequency, and the two sidebands at f0 +- {offset} are averaged. ngspice's per-device summary "
        "gives each group's share, and the groups must add up to the total within 1%.",
        "",
        "KLU, ngspice's default solver, stops .noise with an error, so every deck sets `.option sparse` "
        "and the bench checks the log for the sparse solver.",
        "",
        "For white noise of one-sided density S (V^2/Hz) added to a sine of amplitude A, each sideband "
        "puts half its power into the phase and the two sidebands are independent, so",
        "",
        "    L(f) = S / A^2,    jitter density = sqrt(2 L) / (2 pi f0) = sqrt(2 S) / (2 pi f0 A)",
        "",
        "The jitter density is the one-sided density of the time error of CLK's edges, so the rms jitter "
        "over a band B of the floor is the density times sqrt(B). The form S / (2 A^2), which counts one "
        "sideband only, reads 3 dB low. The project's tests check the formula against the zero crossings "
        "of a sampled sine with added noise.",
        "",
        "## Assumptions and limits",
        "",
        "- The noise is white far from the carrier and is sampled at the crossing. The floor is read "
        f"{offset} from the carrier, where the crystal's motional arm is over 200 kohm, so the crystal "
        "no longer shapes the core's noise at XI. Closer in, the linearized oscillator has its poles near "
        "the carrier, and its .noise means nothing there.",
        f"- The operating point is the DC one, with XI at {tt['xi_bias_mv']:.0f} mV at tt, while the "
        f"oscillating XI averages {tt['xi_mean_mv']:.0f} mV. The core's noise at the crossing is therefore "
        "only approximate. The "
        "slicer's is not affected, because its input is AC-coupled and its first inverter is held at "
        "its trip point in both cases.",
        "- The slicer is taken as linear around its trip point. In the transient the first inverter "
        "slews, and node b moves at only the fraction given in the second table of the rate that its "
        "small-signal gain implies. The noise at b over the slope that b really has gives the more "
        "pessimistic reading of the second table. Neither reading is a bound, and a periodic noise "
        "analysis or a transient noise run would be needed to narrow the gap.",
        "- A slicer samples the noise at both edges, so noise near the odd harmonics of f0 folds onto the "
        "carrier too. The column with the harmonics folded adds the density at b at 3 f0, 5 f0 and so on "
        "up to 1 GHz, referred through the gain at f0.",
        "- A circuit that uses only the rising edges of CLK (which rise as XI falls) also sees every "
        "harmonic and the slicer's own noise at the offset, which moves its trip point and so the two "
        "edges apart. That noise is mostly flicker noise at the offset, so this reading falls further out.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("report")
    args = parser.parse_args()

    known = corners(args.config)
    missing = [name for name in MOTIONAL_A if name not in known]
    if missing:
        raise ReportError(f"{args.config} has no corner {', '.join(missing)}")
    commit = revision()
    results = {name: run(args.config, name) for name in MOTIONAL_A}
    Path(args.report).write_text(report(args.config, commit, results, known))
    print(f"report in {args.report}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"phase_noise: {error}")
