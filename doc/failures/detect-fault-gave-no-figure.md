# Detect bench: a chattering detector gave an error, not a failing row

## What failed

In the clean-clone CI run of e62a96c the fault entry detect_hysteresis_sign, which swaps the gates of the detector's hysteresis switch, was not caught. Its detect runs ended with an error ("amp_ok rises 31 times in its ramp, not once") and gave no figure, and a row without a figure does not go from pass to fail.

## Cause

The bench's post treated any amp_ok that crossed VDD/2 more than twice after enable as an unreadable record, though chatter is a measurable defect of the detector.

## Fix

The post reads every crossing after enable. The rising figure is the highest XI amplitude at which amp_ok rises, the falling figure the lowest at which it falls, and the hysteresis the smallest drop in amplitude from a rise to the fall after it. A sound detector gives the same three figures as before (the post, rerun on the tt, ff_hot and third tt mismatch records of that CI run, printed the same figures to 0.001 mV). With the fault applied, `signoff sim signoff/xo16m.toml detect --corner tt --samples 0` gave 140 crossings and a hysteresis of -4.48 mV, so detect_hysteresis fails. A record with no rise on the rising ramp or no fall on the falling one still gives no figure.
