# xo_ref: diode-side PMOS cascode below VDS,sat at ff_hot

## Finding

`signoff sim signoff/xo16m.toml headroom --corner ff_hot` gives a least margin of -82 mV, on xmp4, the cascode over the PMOS mirror's diode device. tt gives 85 mV and ss_cold 86 mV.

## Cause

With the wide-swing connection, the gate of xmp2 is the drain of xmp4, so VSD(xmp2) + VSD(xmp4) = VSG(xmp2). pfet_01v8_lvt has a threshold near 0.2 V at ff_hot, and the 30 uA branch gives VSG(xmp2) = 0.33 V, while each device has a VDS,sat near 0.16 V. Both devices would need 0.42 V together to keep 50 mV each. Widening xmp4 (up to 8 times) or reducing the PMOS cascode drop trades the shortfall between the two devices and never removes it. A standard pfet_01v8 diode side would meet it but is ruled out at ss_cold by its threshold.

## Effect

xmp4 sits in triode at ff_hot. The copy side (xmp1, xmp3 and xo_isrc) keeps its margins, and the core current changes by 0.5% from 1.62 to 1.98 V at ff_hot in an operating-point estimate, so the reference still regulates. The bias_headroom row is not met at ff_hot.

## Attempts

| Attempt | Change | Result at ff_hot |
|---|---|---|
| 1 | xmp4 widened up to 8 times | the shortfall moves between xmp2 and xmp4 |
| 2 | both PMOS cascodes (xmp3, xmp4) at 80 to 640 um against the PMOS cascode resistor at 20 to 60 um, 20 points | the best point (160 um, 30 um) keeps 2 mV on its worst device over tt, ss_cold, ss_hot and ff_hot; no point keeps 50 mV |
| 3 | level-shifted diode connection: a quarter-unit copy xmp6 feeds vbp, which sits its current times rx above the drain of xmp4; M2 of 20 units carries the extra quarter | met: 79.5 mV on the worst device (ss_cold), 111 mV at best |

Attempt 2 was a plain ngspice operating-point scan of xo_ref, xo_isrc and xo_core in a scratch run folder under build/work, with the headers of the corners as signoff writes them. Worst margins (mV) of xmp2 and xmp4 at ff_hot for the widest cascode, 640 um: 63 and 14 at 20 um of resistor, 98 and -27 at 30 um, 123 and -65 at 40 um. Their sum tends to VSG(xmp2) - VDS,sat(xmp2) - VDS,sat(xmp4), and with VDS,sat of a very wide lvt device near 0.07 V at ff_hot (0.068 V at 1600/1, 30 uA) that sum stays under the 100 mV that two 50 mV margins need.

A fix needs the gate of xmp2 above the drain of xmp4, or a mirror unit in stronger inversion, which breaks the 2V* budget of xo_isrc.

## Fix

Attempt 3 put the gate of xmp2 above the drain of xmp4. xmp6, a quarter of the mirror unit on vbp, feeds about 5 uA through rx (res_high_po, 50/0.35 um) into the drain of xmp4, so VSD(xmp2) + VSD(xmp4) = VSG(xmp2) + I6 rx. The PMOS cascode resistor fell from 50 to 19 um, which gives xmp4 its margin, and the level shift gives it back to xmp2. Both drops are poly resistors carrying currents set by RS, so their ratio holds over the corners. M2 carries the extra quarter, so it grew from 16 to 20 units to stay at an eighth of M1's density, and RS was shortened from 16.8 to 15.25 um to keep 250 uA at tt. A plain ngspice scan of the three resistor lengths over the four corners (in a scratch run folder under build/work) chose the point, and the whole `signoff run signoff/xo16m.toml` that followed the preset fix gave a least margin of 79.5 mV at ss_cold, 111 mV at best, with every other row still met.
