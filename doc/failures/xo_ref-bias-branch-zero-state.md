# xo_ref: cascode bias branches with zero states of their own

## Design that failed

The first cut biased vbnc and vbpc from separate quarter-current branches. A PMOS copy on vbp fed a weak NMOS diode for vbnc, and an NMOS copy on vbn fed a weak PMOS diode for vbpc. A start-up node, pulled up while vbnc was low, drove two followers that fed vbn from vbp and lifted vbnc from vdd.

## What the runs showed

An operating point at tt and at ss_cold settled in a dead state with vbn held high by leakage while vbnc and vbp were dead. On a 1 ms supply ramp at tt the reference never started: vbnc came up through its uncascoded PMOS copy, which turned the start-up node off, while vbpc stayed at vdd and held both PMOS cascodes off. Cascoding the two bias copies removed the false "running" indication, but the reference then stayed dead at ss_cold with vbn near 0.45 V, where the followers, sourced at vbn and vbnc, could no longer turn on.

The runs were plain ngspice operating points and 1 ms ramps in build/work/bias (cut1, c2 and rs).

## Fix

Each cascode line now sits one I R drop from its mirror's gate, on a res_high_po resistor in the main branch (3.6 RS on the NMOS side, 3 RS on the PMOS side). The cascodes come up with the branch current, so no bias branch has a zero state of its own, and the 10 uA of bias branches left the budget. The start-up is one lvt NMOS follower from vdd into vbnc with its gate on vbpc. vbpc - vbnc is near vdd while the loops are dead and below 0.35 V once they run, so no start-up device rests in triode.
