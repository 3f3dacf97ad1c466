# xo_ref: nsdm spacing at the start-up stack

The first layout of the start-up stack with its en switches moved the stack left to x = 25.81 um, so that its four gates fit between the cascodes and the vbn trunk. KLayout's DRC failed once:

    nsdm.1 : min. nsdm spacing in periphery : 0.38um, at (25.675, 3.25)

## Cause

The stack's n+ implant started 0.02 um right of the cascodes' implant. Two n+ implants must either touch or keep 0.38 um apart, and at the old place of xms (26.5 um) they had been 0.7 um apart.

## Fix

An nsdm rectangle bridges the two implants over the height of the stack, as xmp6's psdm is bridged to the PMOS row's. `signoff run signoff/xo_ref.toml -j 2` then ended with SIGNOFF PASS, with no violation in KLayout or Magic.
