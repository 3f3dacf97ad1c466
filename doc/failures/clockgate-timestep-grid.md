# clockgate: ngspice stops at a breakpoint of the clock source

## Finding

The first clockgate bench (`signoff sim signoff/xo16m.toml clockgate --corner ss_cold`) gave no figure: every one of the 41 runs stopped at 93.75 ns with "Timestep too small; time = 9.375e-08, timestep = 2.5e-23". The same happened with the pulse source's times written as numbers and with Gear integration.

## Cause

The deck bounded the step at 20 ps, a divisor of every edge time of the 16 MHz pulse source. Between edges the circuit is quiet, so ngspice stepped at the bound and landed within 1e-22 s of the source's breakpoint at the second rising edge, then could not step onto it.

## Fix

The step bound is 97 ps, off the clock's grid. Every run then finishes, and a run takes about 3.5 s at ss_cold. The post script reads the shortest pulses from crossings interpolated between the steps that ngspice's error control places on each edge.
