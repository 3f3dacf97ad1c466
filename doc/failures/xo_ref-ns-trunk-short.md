# xo_ref: ns trunk on the drain of xmn3

The first drawn reference placed the NMOS cascodes in the same finger row as M1 and M2, one diffusion break after the right dummy. LVS failed:

    12 nets in the layout, 13 in the schematic; in the layout, port vbn also has
    1 nfet_01v8 source/drain, 1 res_high_po end; unmatched nets of the schematic:
    ns (1 nfet_01v8 source/drain, 1 res_high_po end)

## Cause

The m1 trunk that takes ns from the first strip of RS down to its m2 track runs at x = 20.8 to 21.12 um. With the cascodes one break after the dummy, the drain strip of xmn3 (vbn) lay at 21.12 to 21.41 um, and its m1 rises to the vbn track over the same heights as the trunk. The two abutted, which joined the source of M2 to its own gate line through vbn. The placement had been worked out by hand with the cascodes 0.6 um further right than the shared row put them.

## Fix

The cascodes are a finger row of their own at x = 21.5 um, right of every trunk that reaches down past the vbn track, and xms follows at 26.5 um. The trunks and the cascode strips now overlap in x only where their heights are apart.

## Runs

`signoff run signoff/xo_ref.toml --only drc,lvs -j 2` failed as quoted above, and matched after the fix. The short was found by joining the m1, m2, li and cut shapes of the GDS in a scratch script under build/work, which showed the ns and vbn tracks in one net through the two abutting m1 shapes.
