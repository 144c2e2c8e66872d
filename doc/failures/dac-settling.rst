DAC settling after a code change
================================

The DAC's switches kick charge into the mirror gate through their gate-drain capacitance. With a 2-unit
output diode on that gate, a step from 01111 to 11111 took 67 ns to settle, longer than the half period
at 20 MHz. The diode is now 8 units at 80 uA, and the same step settles to half an LSB in 22 to 26 ns.
