Comparator stuck on its previous decision
=========================================

With a NAND SR latch driven straight from the StrongARM outputs, the held state changed the load on
each latch output, because one NAND input device was in inversion. Each decision leaned about 20 mV at
the preamplifier output toward the previous one, and the output never flipped in the threshold bench.

Inverters now sit between the StrongARM outputs and a NOR SR latch. The hysteresis is below one step
of the threshold bench.
