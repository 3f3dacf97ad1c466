# xo_isrc: the drawn cascode's capacitance on XO

## Finding

With xo_isrc extracted, pincap reads 0.526 pF on XO at ss_hot and 0.501 pF at ss_cold, against the limit of 0.5 pF. The schematic with its estimated loads reads 0.455 and 0.432 pF (`signoff sim signoff/xo16m.toml pincap --corner ss_hot`, each way).

## Cause

The cascode's drain strips carry li along their whole 40 um, beside the gate poly of xmk on both sides, 1000 um of edge in all. Magic puts 37.6 fF between out and gate for it, and another 27 fF between out and mid. The gate is the regulation amplifier's output, a high-impedance node, so a charge coupled into it moves the cascode's current, and at 16 MHz the coupling counts about 1.4 times on XO. Removing only the out to gate coupling from the extracted netlist brings ss_hot down to 0.472 pF, while removing out to mid gains 2 fF and out to vdd 6 fF.

## Attempts

| Attempt | out wiring | out to gate | pin_cap_xo at ss_hot |
|---|---|---|---|
| out strips in li and m1 along their length | 123 fF | 58.3 fF | 0.559 pF |
| m1 only in a 1.2 um stub at the top of each out strip | 70.0 fF | 37.6 fF | 0.526 pF |
| as above, and the cascode's mid strips in li only | 66.4 fF | 37.8 fF | 0.526 pF |
| li 0.17 um wide on the out strips, 0.06 um from the poly | 75.5 fF | 34.6 fF | not run (out to vdd rose to 14.4 fF) |
| licons every 2 um on the out strips, m1 along them | 57.7 fF | 34.4 fF | not run (out to vdd 11.3 fF) |
| a 1 pF capacitor from gate to vdd added to the extracted netlist | 70.0 fF | 37.6 fF | 0.509 pF |

The capacitances come from Magic through `signoff extract signoff/xo_isrc.toml` or, for layouts that were not meant to pass LVS, from the same extraction run by hand; the pin capacitances from `signoff sim signoff/xo16m.toml pincap --corner ss_hot` and from plain ngspice on copies of its deck. The second attempt is the layout. None of the drawings brings XO under 0.5 pF, because every drain edge of a 1000 um cascode needs its contacts.

## Fix

The cascode is now 25 fingers of 32/1 um (800 um), drawn in the same row with its fingers 8 um shorter, so its drain edges and the contacts along them shrink by a fifth. On the extracted netlists of the three drawn blocks, `signoff sim signoff/xo16m.toml pincap --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0` reads 0.461 pF at ss_hot, the worst corner, and the same run of rneg, isrcloop, headroom and rout met every row: source_rout reads 27.5 Mohm at ss_cold, the loop's phase margin 88.2 degrees or more, and the least headroom stays 60.6 mV (ss_cold, m2 of xo_ref). `make sizes` gives the 800/1 cascode gm/ID 16.1 at ss_cold from the tables.
