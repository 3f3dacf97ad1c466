* 16 MHz crystal bench model
* fs = 1 / (2 pi sqrt(lm cm)) = 15.995674 MHz

* shunt capacitance alone
.subckt xtal_c0 a b
c0 a b 3p
.ends xtal_c0

* motional branch
* Both presets act at t = 0, after the operating point, without uic. vpre
* steps from zero to -vc0 in 10 ps, the series (Thevenin) form of an initial
* charge on cm, while lm blocks any current jump. ipre circulates i0 through
* lm, a short in the operating point, and steps to zero in 10 ps, the parallel
* (Norton) form of an initial current in lm. The steps come after the
* operating point, because kilovolts inside it break ngspice's gmin and source
* stepping. i(vpre) is the motional current.
.subckt xtal_motional a b vc0=0 i0=0
rm a n1 60
lm n1 n2 19.8m
ipre n1 n2 pwl(0 {i0} 10p 0)
cm n2 n3 5f
vpre n3 b pwl(0 0 10p {-vc0})
.ends xtal_motional
