# isrcnodeset: trapezoidal error after the release

## Finding

The first isrcnodeset runs read 0.96 to 2.07% for the copy whose cascode gate was held at vdd, 30 us after its release, while its gate voltage, the copy's drain, XO and every device current matched the running copy to within 0.1 mV and 0.02%.

## Cause

The hold ends with a step of the gate at t = 0. Under the trapezoidal rule such a step leaves an error in the capacitor currents that rings for tens of us, and the port current of xo_isrc carried it. With Gear integration the same deck read every current of the two copies alike, and a 10 ns step bound with the trapezoidal rule cut the error to 0.1%.

## Fix

The bench runs with Gear integration. The row reads under 1e-8% at every corner, and the held checks pass.
