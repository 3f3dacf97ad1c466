# Model: the detector's envelope settled at half of XI's amplitude

## Finding

The first run of the self-checking bench around the model (`signoff sim signoff/xo16m.toml ready_model --corner tt`, the model fitted at tt) never raised amp_ok, although XI swung by about 0.32 V about its mean against a rising threshold of 0.3 V, so the logic stayed in reset for the whole run.

## Cause

The envelope charged toward the peaks of XI with a time constant of 0.5 us and leaked with one of 2 us. A sine lifts it only near its peaks, so it balanced at about half the peak amplitude, and the thresholds, which are given in XI's amplitude, were never reached.

## Fix

The envelope charges with 10 ns and leaks with 4 us, so it sits within a few percent of the peak, as a peak detector's hold node does. The next run raised amp_ok within about 10 us of the start.
