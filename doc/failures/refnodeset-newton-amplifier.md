# refnodeset: held states that Newton no longer solved

## Finding

With the regulated source in place, `signoff sim signoff/xo16m.toml refnodeset` gave no figure at every corner. Its log showed "Transient op started", and the held checks found every copy at the running point at t = 0.

## Cause

The bench holds each copy's bias lines at a degenerate state with .ic and turns gmin and source stepping off. With vbp, vbpc, vbn or vbnc held dead, the regulation amplifier of xo_isrc has no bias current, its internal nodes float, and Newton from the held state fails. ngspice then falls back to its pseudo-transient operating point, which drops the holds. The checks that follow caught it, as they must.

The cascode state also needed a new check. It holds vbpc at vdd with vbp running, and the cascode's gate now comes from the amplifier rather than from vbpc, so that copy's core current is not dead at t = 0 and the old check (under 5% of the running current) no longer showed the hold.

## Fix

Gmin stepping is on again and source stepping stays off, because it would ramp the held lines with the supply. Gmin stepping keeps the holds: every held check passes, and the run shows no pseudo-transient. The cascode copy is checked by vbpc at t = 0, within 10 mV of vdd, and the other dead copies by their core current as before. The row reads 0.044% at most (tt), and the planted start-up fault still fails it with 100% at tt, ss_cold and ss_hot.
