# CI: KLU's operating point at ss_cold, and time-outs under CI's load

## Finding

The clean-clone CI run of 84a12e9 (`.ci/run` with an empty HOME) failed three ways that no one-bench run had shown.

- steady and freq at ss_cold gave no figure: the first search run's operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and the project's runner refuses ngspice's transient fallback.
- startup, a locked row, timed out at tt and ss_cold after 4 minutes of wall time, and xo_ref's configuration timed out on the same deck after 2 minutes, while eight or more jobs shared eight cores.

## Cause

steady and freq had been given `.option klu` for speed. The same deck's operating point at ss_cold converged at once with ngspice's own solver and failed with KLU (plain ngspice runs of the CI run's search_1 deck with and without the option). startup now holds the whole IP and the whole logic, so its run takes several times as long as before, and its time-out had been set from a run on an idle machine.

## Fix

steady and freq use ngspice's own solver again (growth, which runs at tt only, keeps KLU, and its operating point converged there in CI). Later every steady and freq run held the pins through the operating point, from which KLU converged at every corner, so they took KLU back (doc/failures/ci-time.md). Every bench that holds the whole IP got a time-out with room for CI's load, in xo16m's configuration and in the drawn blocks' own.
