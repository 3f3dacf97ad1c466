# xo_isrc: output resistance with 300 mV across it (stretch, open)

## Finding

`signoff sim signoff/xo16m.toml rout --corner ss_cold` gives 0.079 Mohm against the 1 Mohm goal (0.025 Mohm at tt).

## Cause

The mirror device sits at about 0.16 V of VSD at ss_cold, set by the PMOS cascode drop, so the cascode keeps about 0.14 V with a VDS,sat near 0.075 V. Just above saturation its gm/gds is under 10, and the 1/1 copy has gm/gds near 15 at that bias. Reaching 1 Mohm at 300 mV needs channel lengths of several um on both devices, which the 25-unit copy does not afford in gate area, and a smaller mirror drop, which the headroom margin does not allow.

## Effect

At the operating point (XO near 0.7 V, about 0.9 V across the source) the output conductance is 1.7 to 2.3 uS at every corner, which costs under 1 ohm of negative resistance.

## Attempts

None on the circuit yet: the cause above comes from reading the operating point, and no size of xo_isrc has been changed for this goal. The goal stays on the pending list with its best figure, 0.079 Mohm at ss_cold from the run named above, until attempts are recorded here.
