* rneg fixture: supply, the crystal's shunt capacitance and the test current,
* into xi and out of xo; the motional branch is left out
vsup vsup 0 {vdd}
xc0 xi xo xtal_c0
iac xo xi dc 0 ac 1
