Operating point of the core bench
=================================

Two things stopped the operating point of ``benches/core.sp`` on the extracted core, both with
"The temperature limiting function received NaN" from the HBT model's self-heating.

The first layout had dummy HBTs at both ends of each row, with every terminal on VSS so that LVS
drops them. The extracted netlist keeps such shorted devices, and an HBT with a thermal node at
exactly zero current gives NaN. ``signoff sim signoff/pa_core.toml core --corner tt`` failed in every
run on that draft, which was never committed, and the same deck passed once those four devices were
deleted from the netlist by hand. The dummy columns now hold the base resistor, the ballast and the
bypass capacitor, all shorted, and only the emitter metal of the two HBTs. The HBTs of a unit sit
inside its own 40 um column, with their own partner, ballast and base resistor at the same distance
in every column, so the end units see the same near surroundings as the others.

The bench first set its bias node with an unbounded servo (1.1 V plus 1e5 times the current error).
On commit 040cb59, ``signoff sim signoff/pa_core.toml core --corner slow_hot --samples 0`` did not
converge, because the first iteration put hundreds of volts on the bases. The servo is now bounded by
a tanh to 0.6 to 1.6 V, and all four corners converge with the output stage within 0.03% of 16 mA.

With the output stage fed through its 1 nH choke, the servo drove the bias node directly and
nothing limited the base current between iterations. ``signoff run`` of ``signoff/pa_core.toml`` on
commit 2503679 lost the operating point at slow_hot and in 14 of the 20 samples at tt, again with NaN
from the self-heating. The servo now drives the node through 130 Ohm, about the follower's own output
resistance, and all four corners and 20 samples converge (commit ee64349).
