* startup_zero: reference and bias from an all-zero state with the supplies at full value from t = 0
.include benches/rf_fixture.inc

* reset code with the replica and comparator off, supplies static
.param cal=0 start=1
* the supplies' ramp ends after the run, so their sources put no breakpoint into it
.param ramp=10u

* RF ports terminated through their bond wires
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

.save i(vvcco) v(vcc)

* No operating point is solved, since it would hand the reference its running state. With uic every
* node, inductor current and thermal node starts at zero, and the die's rails charge through their
* bond wires within 1 ns. The run lasts twice the row's 2 us, so a late start still fails.
* Sparse and not KLU: with KLU the run at slow_cold stopped at 1 ns, where the rails reach their
* value, with 'timestep too small' in the driver's first HBT, on a cut of the driver's own reference
* with a lower ballast. The same deck on Sparse ran through (failure note 'Operating points at -40 C').

.control
* Output step 0.5 ns. With 1 ns the copy without the start-up device stopped at fast_cold at 1 ns with
* 'timestep too small' in the DAC's reference device, on Sparse and on KLU, with or without the
* supplies' breakpoint there, and with 2, 0.5 or 0.2 ns it ran through. Where the steps fall decides
* it (failure note 'Operating points at -40 C'), so a stall is a failed run, never a pass.
tran 0.5n 4u 0 2n uic
wrdata startup_zero_tran.txt i(vvcco) v(vcc)
.endc
.end
