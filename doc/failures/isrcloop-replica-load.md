# isrcloop: a replica gate load that fed the test signal back

## Finding

The first isrcloop bench replaced the cut gate load with a replica of xmk alone, its drain and source driven by controlled sources from XO and from the real copy's drain (mid). It read a phase margin of 67, 74, 63 and 60 degrees at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/xo16m.toml isrcloop` at each corner), which put ff_hot under the 60 degrees of the source_loop row.

## Cause

xmk is a source follower inside the loop, so its source follows its gate and hides most of its gate capacitance from the amplifier. With the loop cut, the real mid follows the test signal instead, and a replica whose source followed the real mid drove the test signal back through its gate-source capacitance into the amplifier's output. That path is a right-half-plane zero near gm / (2 pi Cgs), about 1.2 MHz, close to the unity-gain frequency, and it exists only in the bench.

## Fix

The replica is now the cascode and its own copy on vbp, with the drain held at XO's voltage, so the replica's source follows the amplifier's output as the real one does in the closed loop. The bench reads 89 degrees at every corner with unity gain at 2.0 to 3.4 MHz. Middlebrook's double injection (a series voltage and a shunt current at the cut, two .ac runs, plain ngspice) gave 88.7 degrees and 3.45 MHz at ff_hot against the bench's 89.2 degrees and 3.46 MHz, and 51.8 dB of loop gain at 1 Hz against 52.3 dB.
