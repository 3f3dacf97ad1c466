# ripple: trapezoidal ringing with the source extracted

## Finding

With xo_isrc extracted, `signoff sim signoff/xo16m.toml ripple --corner tt` read 2.14% against the stretch limit of 1%, where the schematic read 0.98%.

## Cause

The core current carried a ringing near 100 MHz, up to 0.38 uA in each spectral line, on top of the 2 MHz term. That is half the rate of the bench's 5 ns step. With a 1 ns step bound the ringing moved to 500 MHz and the figure rose to 2.60%, while the 2 MHz term stayed at 0.946 uA. The ringing is therefore the trapezoidal rule's own, driven by the capacitive couplings between out, gate and mid that the extraction adds. The schematic rang too, less: its 0.98% was 0.77% without the ringing.

## Fix

The ripple bench runs with Gear integration, as isrcnodeset does. With the same extracted netlist the figure fell to 0.755% at tt (plain ngspice on a copy of the deck that signoff wrote, figure by benches/post/quiescent.py), and the schematic of the source with its estimated loads reads 0.768%.
