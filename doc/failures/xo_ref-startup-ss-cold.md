# xo_ref: late start on the 10 us supply ramp at ss_cold

## Design that failed

The self-biased reference with 5 pF of MIM on vbp and 2 pF on vbpc, both to vdd, and a 2/1 lvt start-up follower.

## What the runs showed

`signoff sim signoff/xo16m.toml startup --corner ss_cold` gave a settling error of 95%. The core current was 0.04 uA at the end of the ramp and only 10.6 uA at 20 us, and reached its running value near 25 us. The decoupling capacitors carry both PMOS lines up with vdd during the ramp (about 1.3 uA of displacement current), while M2 pulls on them with about 1 uA. The follower's drive is limited to vbpc - VT with its source at vbnc, so it cannot push M1 past about 0.5 uA at 1.62 V. The 1 ms ramp of refstart started at all corners, but at 1.55 V at ss_cold.

## Fix

The MIMs on vbp and vbpc are 1 pF each, and the follower is 4/1. The core current is within 10% of its running value 14.9 us after the start of the ramp at ss_cold, and on the 1 ms ramp of refstart the reference starts at 1.38 V. The follower leaks about 15 nA into vbnc at ff_hot, which moves the core current by about 0.05%.
