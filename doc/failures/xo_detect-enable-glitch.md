# xo_detect: amp_ok pulses high when en rises

## Design that failed

Three forms of the detector each gave a false amp_ok of 40 ns to 0.6 us just after en rose, with XI at rest.

## What the runs showed

| Form | What happened after en rose | Run |
|---|---|---|
| pmos followers, hold preset to vdd | the input's bias starts at 0 V, so the follower pulled hold down to about 0.2 V, and hold then rose at its sink's rate, below the replica, for about 0.6 us (fs_hot) | plain ngspice, working copy |
| nmos followers, nmos comparator pair | hold and rest start from 0 V, below the pair's input range, and the output's lvt load leaked it high (fs_hot and tt) | plain ngspice, working copy |
| nmos followers, pmos pair, output on the replica's side | the output side moves at once while the mirror's gate is still charging, so out1 rose for about 60 ns (tt) | plain ngspice, working copy |

All runs were the ramp deck on working copies of the cell before commit 10d2053.

## Fix

The followers are NMOS and follow XI's positive peaks, so hold can only rise quickly, and at start the replica, whose gate sits above the input's bias, rises first. The comparator's output is on hold's side, which needs no mirror to move, so a replica above hold sends it to "no amplitude" at once. The mirror's gate is still left near vdd by the off state and pulls the output low for about 0.1 us, so amp_ok is gated by ready, a node that a quarter unit charges through 0.14 pF of gate, about 3 us at tt. amp_ok stays at the rail from en rising to the rising ramp at every corner in the committed cell (rest_amp_ok_mv of the detect bench is at most 0.36 mV, at ff_hot, in `signoff sim signoff/xo16m.toml detect --corner CORNER --samples 0` on commit adaf458).
