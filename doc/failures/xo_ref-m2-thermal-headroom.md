# xo_ref: m2 under the thermal floor of the headroom row

## Finding

The headroom bench now takes each margin as VDS less the larger of VDS,sat and 4 kT/q, because BSIM's VDS,sat falls to a few tens of mV in weak inversion, where a device still needs about 4 kT/q to saturate. With the first cut's rcn of 60 um, m2 (1/8 of m1's density, deep in weak inversion) kept 40 mV at ss_cold and 48 mV at tt, against the 50 mV of the bias_headroom row. Every other device of xo_ref and xo_isrc kept 88 mV or more. The runs were `signoff sim signoff/xo16m.toml headroom` at each corner with the regulated source in place (BSIM's VDS,sat alone gave m2 82 mV at ss_cold).

## Cause

m2's VDS is set by the NMOS cascode line, vbnc = vbn + I rcn, less the VGS of its cascode xmn4 and the drop across RS. At ss_cold that left 0.120 V against 4 kT/q of 80 mV.

## Fix

rcn grew from 60 to 68 um, which lifts vbnc by about 25 mV, and with it the VDS of m1, m2 and the OTA's NMOS mirror. m2 now keeps 65 mV at ss_cold, 78 mV at tt, 91 mV at ss_hot and 105 mV at ff_hot, and xmn3, whose VDS falls by the same amount, keeps 147 mV or more. The core current moved by less than 0.2% at every corner (operating points in plain ngspice for rcn of 60, 64, 66, 68 and 70 um), and refloop, refstart, refnodeset and linereg were rerun at every corner afterwards. The reference's loop itself is unchanged.
