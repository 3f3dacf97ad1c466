# Phase-noise floor

The phase noise of CLK far from the carrier is set by white noise at the slicer's decision point, the output of its first inverter, divided by the slope of the signal there. Near the carrier the crystal filters the core's noise and the oscillator's own loop sets the phase noise, which this report does not cover. Every figure below is an estimate from .noise at the operating point, read 1 MHz from the carrier. ngspice has no periodic noise analysis and its devices make no noise in a transient, so no simulation of the oscillating circuit stands behind these numbers.

## Results

Written by tools/phase_noise.py (`make phase-noise`) from `signoff sim signoff/records/pnoise.toml pnoise --corner C --samples 0 --out build/pnoise/C` at each corner, on commit 708e73b. xo_ref, xo_isrc and xo_core are simulated as Magic extracts them, and xo_cload and xo_slicer as schematics.

| Corner | Conditions | Amplitude at XI (mV) | Noise at the slicer input (nV/sqrt(Hz)) | Dominant contributors | Jitter density (fs/sqrt(Hz)) | Estimated L floor (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 631 | 20.7 | slicer's first inverter 99.3% | 0.46 | -149.7 |
| ss_cold | ss, 1.62 V, -40 C, res and cap high | 509 | 24.2 | slicer's first inverter 99.7% | 0.67 | -146.4 |
| ss_hot | ss, 1.62 V, 125 C, res and cap high | 588 | 29.2 | slicer's first inverter 99.6% | 0.70 | -146.1 |
| ff_hot | ff, 1.98 V, 125 C, res and cap low | 824 | 21.9 | slicer's first inverter 98.9% | 0.37 | -151.5 |
| fs_hot | fs, 1.62 V, 125 C | 698 | 26.4 | slicer's first inverter 99.4% | 0.53 | -148.4 |

The first inverter of the slicer contributes 98.9% to 99.7% of the noise at the decision point. The core, its bias resistor Rb, the current source and the reference together put a floor at least 24 dB lower at every corner (the noise at XI alone, in the second table), so the slicer and not the core sets the far-out phase noise of CLK.

The second table gives the other readings of the same runs. The column for the slope at node b compares the slope of the first inverter's output in the transient with the small-signal gain times the slope at XI.

| Corner | Motional current, peak (mA) | L from the noise at XI alone (dBc/Hz) | Slope at node b over its small-signal value | L from the slope at node b (dBc/Hz) | Both edges, harmonics folded (dBc/Hz) | Rising edges only (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 1.657 | -176.9 | 0.20 | -135.7 | -148.1 | -143.6 |
| ss_cold | 1.439 | -178.2 | 0.24 | -134.1 | -145.4 | -141.7 |
| ss_hot | 1.668 | -177.2 | 0.21 | -132.6 | -144.8 | -141.1 |
| ff_hot | 2.004 | -175.7 | 0.24 | -139.2 | -148.5 | -144.1 |
| fs_hot | 1.836 | -176.5 | 0.25 | -136.4 | -146.3 | -142.3 |

## Method

The bench (benches/pnoise.py, a command bench of signoff/records/pnoise.toml) runs three decks at each corner with signoff's models and netlists.

1. A lone res_high_po of 0.35 x 160 um carries 1 uA, and its .noise density must be sqrt(4kTR) within 2% at the corner's temperature, with R read from the operating point, or the bench gives no figure. In these runs it was within 0.0009% at every corner.
2. A transient of 200 cycles starts from a motional current preset at the peak that the steady command measured in the clean-clone CI run of 2b3ecd7. Over the last 50 cycles the envelope must move at under 15 1/s, steady's own limit for a run within 1% of equilibrium. The amplitude at XI is the slope at each crossing of its mean divided by 2 pi f0, averaged as 1 / slope^2 over the rising and falling edges, which is how the noise at each crossing adds up. It is within 2.4% of half the peak-to-peak swing at every corner.
3. .noise with the crystal in place (motional arm and C0) is taken at the DC operating point, from f0 - 2 MHz to f0 + 2 MHz and from 100 kHz to 1 GHz, with the output at node b (v(xslicer.b)) and at XI. The input is a current source into XI, so ngspice's inoise is a current and is not used. The density at b is referred to XI through |v(b) / v(xi)| from an .ac of the same source at each frequency, and the two sidebands at f0 +- 1 MHz are averaged. ngspice's per-device summary gives each group's share, and the groups must add up to the total within 1%.

KLU, ngspice's default solver, stops .noise with an error, so every deck sets `.option sparse` and the bench checks the log for the sparse solver.

For white noise of one-sided density S (V^2/Hz) added to a sine of amplitude A, each sideband puts half its power into the phase and the two sidebands are independent, so

    L(f) = S / A^2,    jitter density = sqrt(2 L) / (2 pi f0) = sqrt(2 S) / (2 pi f0 A)

The jitter density is the one-sided density of the time error of CLK's edges, so the rms jitter over a band B of the floor is the density times sqrt(B). The form S / (2 A^2), which counts one sideband only, reads 3 dB low. The project's tests check the formula against the zero crossings of a sampled sine with added noise.

## Assumptions and limits

- The noise is white far from the carrier and is sampled at the crossing. The floor is read 1 MHz from the carrier, where the crystal's motional arm is over 200 kohm, so the crystal no longer shapes the core's noise at XI. Closer in, the linearized oscillator has its poles near the carrier, and its .noise means nothing there.
- The operating point is the DC one, with XI at 670 mV at tt, while the oscillating XI averages 537 mV. The core's noise at the crossing is therefore only approximate. The slicer's is not affected, because its input is AC-coupled and its first inverter is held at its trip point in both cases.
- The slicer is taken as linear around its trip point. In the transient the first inverter slews, and node b moves at only the fraction given in the second table of the rate that its small-signal gain implies. The noise at b over the slope that b really has gives the more pessimistic reading of the second table. Neither reading is a bound, and a periodic noise analysis or a transient noise run would be needed to narrow the gap.
- A slicer samples the noise at both edges, so noise near the odd harmonics of f0 folds onto the carrier too. The column with the harmonics folded adds the density at b at 3 f0, 5 f0 and so on up to 1 GHz, referred through the gain at f0.
- A circuit that uses only the rising edges of CLK (which rise as XI falls) also sees every harmonic and the slicer's own noise at the offset, which moves its trip point and so the two edges apart. That noise is mostly flicker noise at the offset, so this reading falls further out.
