# xo_ref: start-up margin with the blocks extracted

## Finding

With xo_ref, xo_isrc and xo_core extracted and the cascode at 800/1, the startup bench's core current entered its 10% band 17.03 us after the ramp started at ss_cold, 2.97 us before the row reads it at 20 us, against the 3 us of margin that the start-up review asks for (`signoff sim signoff/xo16m.toml startup --corner ss_cold --samples 0`, settle_time_us). The schematics had entered at 16.53 us.

## Cause

At ss_cold the reference only starts about 3.5 us after VDD has settled at 1.62 V. Until then the start-up follower xms holds vbn near 0.59 V, where m1 barely conducts, and the small current pulls vbp and the lines behind it down slowly. The extracted wiring adds capacitance to those lines. XO then overshoots to VDD while the core's gate follows through Rb, which takes the last 3 us.

## Fix

xms is two fingers of 4/1 um, twice its first width, in the same place in the layout. On a copy of the ss_cold startup deck with the extracted netlists, one finger entered at 17.03 us, two at 16.44 us and four at 15.99 us; a single 4/0.5 finger entered later, at 17.30 us. With two fingers, `signoff sim signoff/xo16m.toml startup refnodeset refstart refloop headroom isrcnodeset --corner tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0` met every row, and the core current entered its band at 16.47 us at ss_cold and 10.70 us at ss_hot. The follower leaks about 10 nA into vbnc at ff_hot, where it sits at 0.30 V of VGS (operating point of the schematic). The planted start-up fault still ties both fingers' gate to vbn, and its layout still passes LVS.
