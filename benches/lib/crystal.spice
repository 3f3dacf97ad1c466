* 16 MHz crystal bench model
* fs = 1 / (2 pi sqrt(lm cm)) = 15.995674 MHz

* shunt capacitance alone
.subckt xtal_c0 a b
c0 a b 3p
.ends xtal_c0

* motional branch
* vpre steps from zero to -vc0 in 10 ps at t = 0, which presets the motional
* capacitor vc0 away from its equilibrium without uic: the series step is the
* Thevenin form of an initial charge, and lm blocks any current jump. The step
* comes after the operating point, because kilovolts inside it break ngspice's
* gmin and source stepping. Its current i(vpre) is the motional current.
.subckt xtal_motional a b vc0=0
rm a n1 60
lm n1 n2 19.8m
cm n2 n3 5f
vpre n3 b pwl(0 0 10p {-vc0})
.ends xtal_motional
