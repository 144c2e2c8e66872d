* startup_zero: reference and bias from an all-zero state with the supplies at full value from t = 0
.include benches/rf_fixture.inc

* reset code with the replica and comparator off, supplies static
.param cal=0 start=1

* RF ports terminated through their bond wires
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

.save i(vvcco) v(vcc)

* No operating point is solved, since it would hand the reference its running state. With uic every
* node, inductor current and thermal node starts at zero, and the die's rails charge through their
* bond wires within 1 ns. The run lasts twice the row's 2 us, so a late start still fails.
* KLU, as in calib, where it took a third less time than Sparse. It moved this bench's start-up time
* by under 1 ns: at most 0.1690 us against 0.1696 us with Sparse (slow_cold), and at least 0.1025 us
* against 0.1029 us
.options klu

.control
tran 1n 4u 0 2n uic
wrdata startup_zero_tran.txt i(vvcco) v(vcc)
.endc
.end
