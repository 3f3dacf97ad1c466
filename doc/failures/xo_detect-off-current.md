# xo_detect: current with en low

## Design that failed

With en low the first nmos-follower cut pulled its bias line to vdd and hold and rest to 0 V, and held the comparator's output high through a switch.

## What the runs showed

An operating point with en low drew 38.7 uA at fs_hot. The top of the diode stack floated to 0.72 V on the leakage of its pmos source, the input's bias followed it, and the peak follower conducted into hold's pull-down. With that fixed, 27 uA flowed at tt from the output's pull-up back through the comparator pair into the mirror's diode.

The runs were plain ngspice operating points of working copies of the cell before commit 10d2053.

## Fix

A switch on enb holds the stack's top at 0 V, and the mirror's sources return to vss through a switch on en. Every branch fed from vbn has a switch on en too, so the block draws only leakage with en low even while the reference runs, as it still does in the detect bench. The detect bench reads 0.38 nA at tt and 295 nA at ff_hot, mostly lvt leakage at 125 C, as the mean over one ripple period before en rises (off_na, `signoff sim signoff/xo16m.toml detect --corner tt --samples 0` and `--corner ff_hot` on commit adaf458).
