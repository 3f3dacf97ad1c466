# Envelope slope read too early after a preset

The first reading of a preset run of the whole circuit took the envelope slope of the motional current over its first 2 us. From a preset of 2600 V at tt the slope read +1650 1/s there, while the same run settled at +770 1/s after 10 us. A search built on the early reading would have put the equilibrium amplitude far above its true value.

## Cause

A preset starts the crystal at full swing from the quiescent operating point. The core rectifies the swing at once, which pulls XI down and pushes XO up by about 0.2 V, and the pin bias then recovers through Rb and the pin capacitance with a time constant near 2.5 us. The core's gain at the pin follows that bias, so the envelope slope carries the same transient.

## Fix

Each search run lasts 160 cycles (10 us) and reads the slope from cycle 96 on, where the bias transient has decayed to about 2% of its start. The 300-cycle run measures only its last 100 cycles, which begin at 12.5 us.

## Runs

| Window | Envelope slope | XI mean | XO mean |
|---|---|---|---|
| 0.5 to 1.5 us | +1759 1/s | 0.346 V | 0.754 V |
| 2.5 to 3.5 us | +1164 1/s | 0.452 V | 0.587 V |
| 6.5 to 7.5 us | +845 1/s | 0.508 V | 0.529 V |
| 12.5 to 13.5 us | +773 1/s | 0.519 V | 0.520 V |

Plain ngspice at tt, the whole circuit with ideal stand-ins for xo_ref and xo_isrc (250 uA into XO), preset 2600 V, 15 us at ngspice's own step.

This fix left about 45 1/s of the transient in the slope, 2.7% of amplitude at tt. The search now starts each run at the peak of the motional current with its pins held at their oscillating means, as the note on the steady amplitude above equilibrium describes.
