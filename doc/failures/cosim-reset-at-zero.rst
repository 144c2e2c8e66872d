Reset at time zero under co-simulation
======================================

Icarus through d_cosim takes the input values at the start of a run without raising an event, so
``negedge rst_n`` never fires while RST_N is held low from time zero. The SAR outputs then read low, not
10000, until the first rising clock edge, and an operating point of the whole circuit cannot show the
reset code.

The RTL stays as it is, since the reset branch also runs at the first rising edge while RST_N is low.
The benches clock the logic from 0.15 us, during reset, and take the reset current from the transient
just before release. The Icarus testbench starts rst_n at X so that its reset is a real falling edge.
