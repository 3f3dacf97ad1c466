# Kilovolt preset inside the operating point

After the level-shifted diode connection went into xo_ref, the steady and freq runs at ss_cold gave no figure. Their envelopes drifted by 1.39% over the last 100 cycles, and the amplitude search read 0.18 mA of motional current from a preset that starts 1.5 mA.

## Cause

The crystal model held its preset as a series source of vc0, about 3000 V, during the operating point and stepped it to zero at t = 0. With that source inside the DC solution, ngspice's dynamic gmin, true gmin and source stepping all failed at ss_cold, and it fell back to a pseudo-transient operating point that left the reference short of its running state. The transient then started with the bias still recovering, so the first search runs measured a collapsing and regrowing oscillation. The steady command could not see the fallback, because it reads the ngspice log only for errors.

## Fix

The series source is now zero during the operating point and steps to -vc0 at t = 0, which displaces the motional capacitor from its equilibrium by the same amount, so the operating point no longer carries kilovolts. The steady command treats a failed source stepping in any of its runs as a failed simulation, so a fallback operating point can never again give a figure.

## Runs

The failing run was `signoff run signoff/xo16m.toml` after the level shift went in (steady and freq at ss_cold). The same search deck, rerun in plain ngspice with the new model, converged by dynamic gmin stepping and held 1.51 mA. `signoff sim signoff/xo16m.toml steady --corner ss_cold --samples 0` then found the equilibrium in three runs and gave 49.02% with 0.024% of drift.
