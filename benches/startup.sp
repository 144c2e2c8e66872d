* startup: reference and bias with supplies that rise in 1 ms, so stray capacitance injects almost nothing
.include benches/rf_fixture.inc

* reset code with the replica and comparator off, supplies from 1 mV
* An HBT with self-heating stalls at exactly zero current, so the ramp starts just above it.
.param cal=0 start=4e-4 ramp=1m

* RF ports terminated through their bond wires
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

.save i(vvcco) v(vcc)

* Steps of at most 0.1 us. With 2 us the solver stalled (timestep too small) in a driver HBT at
* 0.21 to 0.22 ms, where the reference kicks on while the driver still sits at zero current with its
* thermal node, and with 0.5 us it stalled at slow_cold at 0.61 ms in the mirror's follower once the
* feedback networks were added. With the driver fed through its choke, 0.25 us stalled there again
* in a driver HBT. Wherever both ran, the figures are the same.
* Sparse: with KLU the crossing of slow passives with fast HBTs stalled at 0.40 ms in the driver's
* follower, and on Sparse it ran through there and at the four corners and three other crossings
* with the currents of KLU, at about 55 s a run against 40 s.

.control
* uic as in calib: the 1 mV start is not solved as an operating point, since at -40 C that solve
* reaches gmin stepping on a NaN from the thermal limiting (failure note 'Operating points at -40 C').
tran 1u 1.1m 0 0.1u uic
wrdata startup_tran.txt i(vvcco) v(vcc)
.endc
.end
