ring: an LC tank of 5.03 MHz released from 1 V, written by ngspice -b -r ring.raw ring.sp
l1 a 0 1u
c1 a 0 1n ic=1
r1 a 0 10k

.save v(a) i(l1)
.tran 10n 2u 0 10n uic
.end
