# Degenerate states that the operating point never started from

The whole `signoff run signoff/xo16m.toml` in a clean clone noted that the refnodeset bench's operating point converged only by ngspice's transient fallback. Its logs show "Transient op started" at tt, ss_cold and ss_hot; only ff_hot converged by Newton.

## Cause

The bench set each copy's degenerate state with .nodeset, with gmin and source stepping off, and took the operating point from there. Newton failed from those states at three corners, and ngspice then found the operating point by its pseudo-transient, which does not keep the node sets. The row read 0.0001% at most, but at those corners it did not show that the circuit leaves each degenerate state: it showed that the pseudo-transient found the running point. The planted start-up fault still failed the row at tt and ss_hot, and gave no figure at ss_cold.

## Fix

Each copy's lines are now held at their state with .ic and no uic: ngspice holds them while it solves the operating point, so every other node of a copy sits at the DC solution of its state, and releases them at t = 0. The 30 us transient then shows each copy leave its state. Newton now converges at all four corners with no fallback (`signoff sim signoff/xo16m.toml refnodeset` at each corner). The deck gives no figure unless each copy held dead carries under 5% of the running core current at t = 0 and the copy held with its NMOS lines dead has vbn at 0, so a state that was not held cannot pass. Removing the .ic line of one copy at tt gave no figure, as it must (a one-off run of the deck). The copies held dead start with 1 to 5 uA of core current (leakage, ff_hot the most) and reach 1% of the running current within 1 us at tt.

A second fault entry applies the planted start-up fault to this row. With the fault, the row reads 99.96 to 100% at tt, ss_cold and ss_hot, and 0.04% at ff_hot, where the lvt mirror's leakage starts the reference on its own.
