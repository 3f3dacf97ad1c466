# xo_slicer: CLK toggles at the supply ripple frequency before the crystal has built up (accepted, stated in the ports)

## Finding

A 30 us run of the whole circuit at tt, with the crystal's motional branch at rest (vc0 = 0), the supply ramped to 1.8 V in 10 us and 50 mV of 2 MHz sine added from 20 us (the ripple bench's stimulus with the crystal's motional branch added at rest; a one-off plain ngspice run in a scratch folder, not kept in the project), gave:

| Window | XI peak to peak | CLK | CLK rising edges |
|---|---|---|---|
| 12 to 20 us, no ripple | 0.06 mV | held at 0 V | 0 |
| 20 to 30 us, 50 mV of 2 MHz | 0.87 mV | 0 to 1.90 V | 20 |

So CLK runs rail to rail at 2 MHz, the ripple frequency, for as long as the crystal's own signal at XI is smaller than the ripple's effect on the first inverter.

## Cause

The replica holds the first inverter's input at the replica's trip point through Rf (1.0 Mohm) and Cc (1 pF), which filter the bias above about 160 kHz. Supply ripple moves the first inverter's trip point, but its input stays where the filtered bias put it, so the difference is the ripple itself, and the first and second inverters amplify it to full swing. The same gain is what makes the slicer work at 0.2 V of crystal signal, so it cannot be taken away without hurting the duty cycle rows.

## Fix

CLK is specified as invalid for 2.0 ms after VDD is valid, and the chip's logic must ignore it for that time (the README's port table). The first estimate was 3 ms, from 15 time constants of 2 Lm / (Rneg - Rm) at the least negative resistance over corners and mismatch. The model's long records from the crystal's thermal-noise level replaced it (doc/records.md, `make records`): CLK is valid from 1065 us at ss_hot, the latest corner, and the 20 us of bias start-up and a margin of 80% are added. The datasheet shows what the margin covers, the amplitude that the slicer needs under 50 mV of ripple among it.
