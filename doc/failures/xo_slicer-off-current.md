# Slicer: the off current at the hot corners, and an enable flop that powered up set

## Finding

With the whole IP powered down (`signoff sim signoff/xo16m.toml offcurrent --corner C --samples 0` on 6ee946c, xo_ref, xo_isrc and xo_core extracted), the supply read 13.53 uA at fs_hot and 25.64 uA at ff_hot, against the off_current row's 5 uA. Two causes outside the bias chain were found by reading the device currents of the run's deck in plain ngspice.

## Causes

The slicer's lvt headers and its output buffer's lvt pfet leaked while the slicer was off: 2.2 uA in each header and 3.3 uA in the buffer at fs_hot, 7.8 uA together, and 6.3 uA at ff_hot.

The logic's enable flop gate_on has no reset, on purpose, so that the clock gate's enable changes only on the clock's falling edge. The operating point of the power-down bench left it set at ff_hot, so slicer_on stayed high with EN low and the slicer ran. The first park pulled the slicer's input up, which drives its output low, so with the output already resting low no falling edge ever came to clear the flop. A flop that powers up set on silicon would do the same.

## Fix

The headers and the buffer's pfet are standard-vt devices (6/0.15 and 3/0.15). The buffer now drives only the logic's clock pins, so its edges stay sharp. The park pulls the slicer's input toward the slicer's own output while draining (on high, run low), about 0.5 uA either way. A resting input then makes the slicer ring slowly through rf and the 1 pF coupling node, and its first falling edge clocks gate_on low, which turns the slicer off with its output low. A running crystal's amplitude swamps the pull, which moves the last pulse's crossing by a few percent of its width. With the slicer fixed the off current read 5.96 uA at fs_hot and 0.00069 uA at ss_cold (`signoff sim signoff/xo16m.toml offcurrent --corner fs_hot,ss_cold` on the working tree before 3dfea71), the rest being the bias chain's leakage, which the header in xo_enable then took away (doc/failures/xo16m-off-current-fs-hot.md).

A flop that powers up set can still pass one slow pulse of the ringing slicer to CLK before it clears, at the first power-up only, while READY is low. The chip's logic must take CLK as valid only while READY is high.
