# Build-up record

The build-up record is a transistor-level transient of the whole of xo16m, from a crystal nearly at rest to within about 1% of its steady amplitude. It simulates xo_ref, xo_isrc and xo_core as Magic extracts them from their layouts, with capacitance only, and xo_cload and xo_slicer as schematics, on the same board as every other bench (1 ohm supply, 1.5 pF on each pin, one clkbuf_4 and 50 fF on CLK) with the bench crystal of 60 ohm, 19.8 mH, 5 fF and 3 pF. It is the command bench xrecord (benches/xrecord.py) in signoff/records/xo16m.toml, which includes signoff/xo16m.toml, so the blocks are netlisted exactly as in sign-off. `make xrecord` runs it at tt. It takes about 95 minutes of one core and is not part of CI.

## Stimulus

The bias starts at its operating point. At t = 0 a preset of 1 V on the motional capacitor starts the crystal with 0.5 uA of motional current, and the transient runs for 2 ms (32 000 cycles). Only the motional current, i(v.xxtal.vpre), and v(clk) are saved. Every accepted step is written to a binary rawfile by ngspice in batch mode (`ngspice -b -r`), which keeps nothing in memory. `.option interp` is not used, because with `-r` in batch mode ngspice 45 writes the variable list again inside the binary data. The bench stops ngspice once the rawfile holds 8 million rows, about twice a normal run.

A start from the crystal's thermal noise (0.5 nA of motional current) would add ln(1000) divided by the small-signal growth rate, 516 us at tt, to every time in the table below.

## Integration

The record uses the trapezoidal rule with the step bounded at 0.6 ns and `trtol=2`. The tighter truncation-error control resolves CLK's edges in steps of about 90 ps. At the default of 7, CLK's edges were timed to about 40 ps rms against the motional current, which moves a 16-cycle mean period by about 60 ppm rms. At `trtol=2` the error is about 6 ps rms. Of the 3 897 340 steps, 78% are at the bound.

The trapezoidal rule slows a resonance by (w h)^2 / 12 at step h, which is 303 ppm at 0.6 ns and 16 MHz. The rule adds no loss to an LC tank, so the envelope is not biased to first order. Before the record, the bench rings the crystal with xo_cload and the board strays alone at the same options, as the xtalring bench does:

| Ring of the crystal and loads alone | Value |
|---|---|
| Frequency against the analytic load resonance | -302.98 ppm |
| Slowing predicted from the steps taken | 303.15 ppm |
| Decay read as Rm, against 60 ohm | -0.061 ohm |

The frequency of the record is therefore given as simulated and with the bias of its own steps removed. That bias is the time-weighted mean of (w h)^2 / 12 over the steps of the measured cycles, and the corrected frequency is f / (1 - bias). It is lower than 303 ppm because the steps around CLK's edges are shorter than the bound.

## Measurements

The figures are computed by tools/buildup.py from the rawfile.

- The envelope is half the peak-to-peak motional current of each cycle between rising zero crossings. Each extreme is refined by a parabola through its sample and the two next to it, because the highest sample can lie up to 0.05% below the peak at this step.
- The small-signal growth rate is the least-squares slope of ln(amplitude) from 2 us, after the preset's kick to the bias, until the envelope first reaches 1% of its end amplitude. The negative resistance is 2 Lm rate + Rm, with Lm and Rm read from the deck.
- The end amplitude is the mean of the last 100 cycles. The final amplitude and the settling time constant come from a least-squares fit of A_inf - B exp(-t / tau) to the envelope in 16-cycle means from 1 ms to the end.
- The 90% and 99% times are the times from which the 16-cycle means stay within 10% and 1% of the final amplitude. When the record ends outside the band, the time is taken from the fit and marked extrapolated.
- A CLK edge counts only where CLK has swung from below 10% to above 90% of VDD, or back. It is timed at its last VDD/2 crossing, so a CLK dithering about mid-rail gives no edges.
- The frequency is that of the last 1000 counted CLK cycles, against 15.998749 MHz, the crystal's resonance with a 10 pF load. Its mean period is the final period.
- CLK is valid from the first rising edge after which the mean period of every run of 16 cycles, one starting at each rising edge, is within 100 ppm of the final period and every cycle's duty cycle is within 45 to 55%.

## Results

| Figure | Value | Unit |
|---|---|---|
| Motional current at the start, median of the first 16 cycles | 0.505 | uA |
| Small-signal growth rate, 2.0 to 260.2 us | 13387 | 1/s |
| Negative resistance from the growth rate | 590.1 | ohm |
| Motional current at the end of the record | 1.6375 | mA peak |
| Final amplitude from the settling fit | 1.6554 | mA peak |
| Settling time constant | 354.3 | us |
| Fit residual, rms | 0.015 | % of final |
| End of the record below the final amplitude | 1.08 | % |
| 90% time | 1217 | us |
| 99% time, extrapolated from the fit | 2033 | us |
| First counted CLK edge | 113.1 | us |
| CLK valid | 319.3 | us |
| Frequency error, as simulated | -283.39 | ppm |
| Trapezoidal slowing of the measured cycles' steps | 281.72 | ppm |
| Frequency error with that slowing removed | -1.67 | ppm |
| CLK against the motional current, same cycles | 0.008 | ppm |

The growth rate is the same in both halves of its window (13388 and 13385 1/s), so the small-signal part is a single exponential. The relaxation slows slightly as the envelope approaches its final amplitude. Fitted over the last 0.5 ms alone, the final amplitude is 1.6571 mA with a time constant of 365.6 us, against 1.658 mA from the steady bench at tt in the CI run of commit 2b3ecd7. The final amplitude of the table is therefore about 0.1% low, and the 99% time is a lower bound.

CLK swings rail to rail from 113 us, at 2.3 uA of motional current, but its duty cycle starts near 20% and enters 45 to 55% only at 224.5 us. After that, the period decides. While the amplitude is small, CLK runs about 70 ppm fast of its final period, and the 16-cycle means scatter about that level with a standard deviation of 15 to 30 ppm. The last run of 16 cycles outside the 100 ppm band starts at 319.25 us (-101.3 ppm), where the motional current is 36 uA. The CLK-valid time is therefore uncertain by some tens of microseconds. At full amplitude the scatter falls to a standard deviation of about 9 ppm, which matches the edge timing error of the integration. Over the last 1000 cycles the duty cycle is 49.81 to 49.94%.

## Run

The figures above come from one run of `make xrecord`, which is `signoff sim signoff/records/xo16m.toml xrecord --corner tt --samples 0 -j 1 --out build/records/xo16m`, on commit 50a5806. The record took 5628 s of CPU time in ngspice, and the whole command 5644 s of user and 15 s of system time (1 h 34 min on one core). The bench's time-out, 378 minutes, is four times that.

The run folder build/records/xo16m/spec/xrecord/tt holds the decks, the logs, the rawfile (93.5 MB) and envelope.csv, which gives the envelope in 16-cycle means (time in us, motional amplitude in mA peak, 1999 rows) for plots. Neither is committed.

Before the run, 20 us pieces of the record deck were timed at the chosen options. From the 0.5 uA preset they took 27.3 s of CPU time and 33 355 steps, and from a motional current of 1.65 mA, 64.6 s and 40 285 steps, which gave an estimate of 90 to 100 minutes.

## Status

This record was made on 50a5806, before EN, the amplitude detector and the clock-ready logic. In the present circuit the slicer runs only once amp_ok rises and CLK only once READY rises, and the bench's step bound of 0.6 ns is too coarse for the logic's flops behind the slicer's edges (doc/failures/ready-record-early-ready.md). The record has not been rerun since, so its CLK figures describe the slicer of that commit. The ready_record bench covers the present circuit from just under the detector's threshold.
