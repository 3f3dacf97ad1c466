# xo_detect: thresholds spread over the corners

## Design that failed

The first cut followed XI's negative peaks with pfet_01v8_lvt followers of 2/2, each source held by 0.25 uA and body tied to it, behind 72 fF of coupling. The replica's gate sat below the input's bias by a tap of a ladder across a single NMOS diode.

## What the runs showed

The rising threshold read 310 mV at ss_cold, 391 mV at tt, 384 mV at ss_hot, 431 mV at fs_hot and 474 mV at ff_hot, with amp_ok chattering at ff_hot. The gate saw only 73 to 80% of XI, because the follower's gate and the bias resistor loaded the coupling capacitor, and the followers ran near moderate inversion, where their rectified shift at 150 mV of amplitude was 64 mV at ss_cold but only 29 mV at ff_hot and fs_hot. The diode node sat 0.25 V below its intended level at tt, because the ladder across it took nearly all of the branch's current, so the offset was an I R drop that grows with temperature like the followers' loss instead of against it.

## Attempts

| Attempt | Circuit | Rising threshold over tt, ss_cold, ss_hot, ff_hot, fs_hot | Falling threshold |
|---|---|---|---|
| 1 | pmos followers 2/2 at 0.25 uA, 72 fF coupling | 391, 310, 384, 474, 431 mV | 327, 241, 318, 410, 366 mV |
| 2 | followers 10/1, 0.4 pF coupling | 313, 297, 318, 336 mV (fs_hot failed at enable) | 263, 253, 269, 287 mV |
| 3 | nmos lvt followers 10/1, ladder across the lvt diode of a two-diode stack, ladder 0.5 Mohm | 383, 383, 383, 391, 403 mV with a 1.5 Mohm ladder | 293, 287, 292, 302, 308 mV |
| 4 | attempt 3 with the taps set for 330 and 260 mV | 320, 317, 321, 334, 346 mV | 258, 253, 258, 277, 287 mV |

Attempts 1 to 4 were plain ngspice runs of the ramp deck on working copies of the cell, before commit 10d2053, with xo_ref as a schematic.

## Fix

The followers are nfet_01v8_lvt of 10/1 in weak inversion behind 0.4 pF, so the gate sees 92% of XI while XI sees 48 fF. The offset is a fraction of the vgs of an lvt diode whose ladder takes about a third of the stack's current. That vgs falls with temperature about as fast as the followers' rectified shift grows, and the process moves both the same way. The cell reads 328.6 and 257.9 mV at tt, 327.7 and 252.9 mV at ss_cold, 332.1 and 257.8 mV at ss_hot, 345.1 and 272.6 mV at ff_hot and 354.1 and 282.2 mV at fs_hot (`signoff sim signoff/xo16m.toml detect --corner CORNER --samples 0` on commit adaf458).
