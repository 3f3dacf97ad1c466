# xo_isrc: core current ripple under supply ripple (stretch, open)

## Finding

The ripple bench at tt gives 1.78% of peak-to-peak core current under 50 mV of 2 MHz on VDD, against the stretch limit of 1% (the whole `signoff run signoff/xo16m.toml` after the level shift went into xo_ref).

## Cause

An .ac run from VDD to the core current (plain ngspice at tt, the whole circuit at its operating point, in a scratch run folder under build/work) gives 40 uS at 2 MHz, 4 uS at 10 kHz. Most of it is vbp failing to follow VDD: VDD - vbp is 1.0% of the ripple at 2 MHz, and xmc turns that into about 33 uS. vbp carries about 8 pF to VDD (the copies' gates and its MIM) and about 90 fF to ground, most of which is its estimated wire load of 50 fF, so the division leaves 1% at frequencies where the reference no longer holds the line.

## What was tried

A 2 pF MIM on vbp in place of 1 pF moved the .ac figure only from 39.6 to 38.5 uS, and the transient ripple read 2.01%, so a larger MIM is not the fix. With the 50 fF wire load of vbp counted to VDD rather than ground, the .ac figure falls to 26 uS, about 1.04% of ripple.

## Plan

The layout must route vbp between VDD shields, so that its wire capacitance goes to VDD, and the extracted netlist will show whether that is enough. The wire-load estimate stays to ground until then.

## Attempts

One on the circuit so far, the 2 pF MIM above (2.01%, worse than the 1.78% of the design as it stands). The run with the wire load counted to VDD is an estimate of the layout's shielding, not a change to the design. The goal stays on the pending list with its best figure, 1.78% at tt.
