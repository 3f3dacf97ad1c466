# xo_core: dummy gate beside the drain

The first drawn core had one diffusion for all 25 fingers and both dummies. Because the finger count is odd, the row ends in a source strip on one side and a drain strip on the other, and the right dummy shared that drain strip. Its outer strip was tied to xo and its gate to vss. LVS failed:

    nfet_01v8: 2 in the layout, 1 in the schematic (parallel ones as one); in the layout,
    port xo also has 2 nfet_01v8 source/drain; in the layout, port vss also has 1 nfet_01v8
    body, 1 nfet_01v8 gate

## Cause

LVS dropped the left dummy, whose four terminals are all on vss. It kept the right one, with source and drain on xo and gate and body on vss, and compared it as a second nfet_01v8 that the schematic does not have. Tying its outer strip to vss instead would make it an off device from xo to vss, which is no dummy either.

## Fix

With an odd finger count the right dummy gets a diffusion of its own, 0.3 um beyond the drain strip, with both strips and the gate on vss. `mos_row` in layout/sky130.py does this for every odd row, which also covers the 25 copies of xo_isrc. The last finger's drain strip then ends the diffusion, which also takes one strip and the dummy's gate overlap off XO.

## Runs

`signoff run signoff/xo_core.toml --only lvs,pex -j 2` on the first layout failed as quoted above, and passed after the fix.
