# Model: the first operating point of the Verilog-A model ended in NaN

## Finding

The first compiled form of model/xo16m.va, loaded into ngspice 45 with the osdi command and given only a supply (a one-off deck in a scratch folder, not kept in the project), failed its operating point: gmin stepping, source stepping and the transient fallback all failed, and every node voltage read NaN.

## Cause

Two expressions had no finite derivative at ngspice's first Newton iteration, where every node starts at 0 V:

- The EKV terms were written as pow(ln(1 + exp(x)), 2). OpenVAF differentiates pow(u, 2) through ln(u), which is minus infinity where u underflows to 0, so the Jacobian held 0 times infinity.
- The slicer's transfer divided by VDD / 2, which is 0 V at that iteration.

## Fix

The squares are written as products (u * u), and the division takes max(VDD / 2, 0.1 V). The model then finds the operating point of the rneg fixture, and the model bench's first run at tt, on the working tree before the model's first commit, read 589.8 ohm against the transistors' 590.7 ohm.

## Second finding: the large-signal law

With the plain EKV law (Is, VT and n, fitted exactly to the core's current, gm and gds at its operating point) the core's current over the gate sweep of the model bench, from 0.37 to 1.17 V with XO held at its operating point, was off by 18% rms and 31% at the top of the swing (`signoff sim signoff/xo16m.toml model --corner tt` on the same working tree, xo_core extracted). The sweep covers the gate swing of the steady oscillation, so the model's amplitude would have been wrong although its small-signal figure agreed. A mobility-reduction factor 1 / (1 + theta vp) was added, fitted together with n over the sweep from a hundredth of the bias current up, and the error fell to 2.5% rms (theta = 8.1 1/V, n = 1.5 at tt), as the model bench of the CI run of e5df1a4 reports.
