# Ring test at a 60 ps step

The crystal, its load capacitors and the board strays were rung alone from a preset of the motional capacitor, with the trapezoidal rule at a fixed step of 60 ps. The ring ran 3.03 ppm slow against the analytic load resonance, which misses the 2 ppm limit of the ring test. The decay read as Rm was within 0.001 ohm of 60 ohm.

## Cause

The trapezoidal rule slows a resonance by (w h)^2 / 12, which is 3.03 ppm at h = 60 ps and 16 MHz. The 60 ps bound kept the error near 3 ppm, so it cannot pass a 2 ppm test. The rule adds no loss, so the decay was never at risk.

## Fix

Both transients that measure the crystal step at 45 ps or less. The ring test runs freq's options at 40 ps (1.35 ppm) and growth's options at 45 ps (1.71 ppm). The freq bench must use the same 40 ps bound, which adds half again to its step count.

## Runs

| Step | Frequency error | Rm error |
|---|---|---|
| 60 ps | 3.03 ppm | 0.0005 ohm |
| 45 ps | 1.71 ppm | 0.0006 ohm |
| 40 ps | 1.35 ppm | 0.0002 ohm |

`signoff sim signoff/xo16m.toml xtalring --corner tt`, post script run by hand on the run folder, and the same deck at 60 ps by plain ngspice.
