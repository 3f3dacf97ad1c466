# CI time: over 30 minutes with the detector and the logic in the long benches

## Finding

The clean-clone CI run of 036f6f0, before EN, the detector and the clock-ready logic, took 23.8 minutes of wall time and 8599 s of CPU on 8 cores. The runs of 84a12e9 and e62a96c, with them, took 106 minutes (604 minutes of CPU) and 103 minutes (6201 s). xo16m's spec check alone took 4669 s in the run of 84a12e9, and its longest chain was a steady run followed by a freq run.

## Cause

A step of the whole circuit costs about 3.5 times what it did. Plain ngspice runs of 2 us of steady's search deck at tt, with xo_ref, xo_isrc and xo_core extracted and the rest as schematics, at the same 200 ps step (about 10 100 steps and 3.3 Newton iterations a step in each), on this machine with other runs beside them:

| Circuit | Equations | Analysis time (s) |
|---|---|---|
| before EN, detector and logic (ca07e83) | 1036 | 12.9 |
| with EN, detector and slicer switches, no logic | 1606 | 22.9 |
| with xo_ready_run as well (84a12e9) | 2670 | 45.8 |

The 202 transistors of xo_ready_run, each a BSIM4 instance with its internal nodes, add as much as the rest of the circuit. The benches hold the logic because it loads the slicer and shapes CLK, so the cost stays.

One freq run is a search of two or three 200 ps runs and a 40 ps run, which the trapezoidal rule needs for the frequency (its phase error per step grows as the square of the step). At ss_cold, `signoff sim signoff/xo16m.toml freq --corner ss_cold --samples 0 -j 1` on b11b123 took 3255 s of CPU and steady 1321 s, so a single freq run is longer than 30 minutes.

## Attempts

1. The configurations start in the background before the README's commands, so the long transients do not wait for them (from the run of 84a12e9 on).
2. KLU made a step about 20% cheaper, but its operating point failed at ss_cold (doc/failures/ci-klu-and-time-outs.md), so it was taken out of steady and freq.
3. steady's search runs whose pins are held at the means of the run before now measure after 50 cycles, not 200. In freq's 40 ps runs at tt and ff_hot the envelope rate after 50 cycles was within 1.6 1/s of its value after 200, and steady at ss_cold then took 857 s of CPU in place of 1321 s, with a duty cycle 0.02 points and a supply current 0.01 uA from the longer runs' (0c92659). The same change in freq failed: at ss_cold the 40 ps run drifted 0.00956% against 0.0094%, and at ff_hot CLK ran 2.02 ppm off the motional current over cycles 50 to 150, against the 1 ppm freq allows, because the slicer's coupling settles more slowly than the pins. In the 40 ps runs of tt and ff_hot CLK was 0.55 and 1.22 ppm off over cycles 50 to 150 and 0.18 and 0.10 ppm over 200 to 300. freq keeps its 300-cycle runs.
4. The detector's ramps run from 0.2 to 0.45 V in 68 us in place of 0 to 0.5 V in 98 us, with the thresholds at tt, ss_cold and fs_hot within 3.2 mV of the long ramp's (d080839).
5. freq runs at steady's 200 ps bound and removes the trapezoidal rule's slowing from its figure, the time-weighted mean of (w h)^2 / 12 over the measured steps (33 ppm), as the transistor record already did. Its search runs keep 300 cycles, and it measures the last of them, so the 40 ps run is gone. Plain ngspice runs at tt of the same held deck at 100, 200 and 400 ps gave the motional current's frequency, so corrected, as -2.05, -2.04 and -2.04 ppm (decks of the CI run of e5e4395). At ngspice's default trtol=7, CLK's edges scattered 14 to 30 ps rms about a straight line against the motional current, so over cycles 200 to 300 CLK ran up to 9 ppm off it (ff_hot); with trtol=1 the scatter at tt was 2 ps rms, for 27% more CPU. freq runs at trtol=1 and fits a line through the crossings of CLK and of the motional current. At tt the old 40 ps run of the same deck read -3.61 ppm, or -2.26 ppm with its own 1.35 ppm of step bias removed, in 4021 s of CPU, and the new freq read -2.05 ppm in one run of 1012 s (`signoff sim signoff/xo16m.toml freq --corner tt` on 485bddc's change before it took KLU).
6. Every search run holds the pins, and the first holds them and the detector's peak at the typical corner's means, 0.535 V and 0.995 V, so the 300-cycle run from the operating point is gone. Its pins at tt had moved 135 mV from the operating point's.
7. With every run's pins held, steady and freq use KLU again. Held operating points converged with it at every corner, from the typical means and from each corner's own, and side by side with Sparse 1.3 on the same short decks a run took 18% less CPU (plain ngspice runs).

## Status

The clean-clone CI run of cec933d, with attempts 3 and 4 in it, ended SIGNOFF PASS on every configuration in 110 minutes of wall time (6598 s) and 701 minutes of CPU, with a transistor-level record holding one of the eight cores beside it. Its spec check took 6022 s. The same work on e5e4395 took 211 minutes and 1365 minutes of CPU in a clean clone on another day, so this machine's speed varies by about a factor of two.

The clean-clone CI run of 485bddc, with attempts 5 to 7, ended SIGNOFF PASS on every configuration in 76 minutes of wall time (4558 s) and 536 minutes of CPU, with its spec check in 3995 s and its fault check in 481 s. Its 13 steady runs took 9010 s of CPU, against 23 850 s in the interrupted CI run of e5e4395 on this day, and its 5 freq runs 1937 s at most each, against 2940 to 3515 s each in the run of cec933d on a faster day. steady ended after one run at tt and in 2 of the 8 mismatch samples, after two in the other samples and at ss_hot, and after three at ss_cold, ff_hot and fs_hot. freq took one run at tt, two at ss_hot and three at the other corners, Because the rows queue freq's runs behind steady's, its three runs at ff_hot ended about an hour into the check, and the drain bench, the last row, ran after them for another 6 minutes. Every row of the spec table other than duty cycle, supply current, frequency and xtalring's two rows of freq's options reads exactly as in the run of cec933d.

30 minutes stays out of reach with the logic at transistor level in steady and freq: the run's 536 minutes of CPU need 67 minutes of eight cores even when packed without a gap. The pending list carries the CI time with the latest clean-clone figure.
