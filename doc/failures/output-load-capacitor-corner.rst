Output load across the capacitor corners
========================================

With the base held by chokes, P1dB at slow_hot was 7.11 dBm and PAE 9.29%, but with slow HBTs and
MOS and fast resistors and capacitors at 2.375 V and 105 C they were 6.39 dBm and 7.85% (``pcomp``,
4 ns steps, extracted core). The output match turns 50 Ohm into the collector load with a series
MIM capacitor whose reactance (-j127 Ohm for 52 fF) is more than twice the bond wire's (+j53 Ohm at
0.35 nH). The kit's capacitor corners are 10% either way, so the net series reactance moves from
-62 to -88 Ohm and the parallel load from the match alone from about 127 to 205 Ohm. With the fast
capacitors the stage was voltage-limited at the trough, with the slow ones close to its optimum.

Two sizes set the balance: the series capacitor, and the common-base bias, which decides how much
of the trough is left to the common-emitter units. Each case below is one ``pcomp`` run in 2 ns steps
with one dwell of hold (the CI sweep since this change), extracted core, the same circuit otherwise.
At slow_hot the 2 ns sweep read 7.09 dBm and 9.24% where the 4 ns sweep read 7.11 dBm and 9.29%.

=========================================  ===================  ===================
Output match and common-base bias          slow_hot             fast passives
=========================================  ===================  ===================
52 fF, 291 pH, base at 0.85 VCC            7.09 dBm, 9.24%      6.39 dBm, 7.85% (4 ns)
65 fF, 275 pH, base at 0.85 VCC            6.88 dBm, 8.78%      7.28 dBm, 9.62%
52 fF, 291 pH, base at 0.80 VCC            6.87 dBm, 8.79%
58 fF, 283 pH, base at 0.80 VCC            6.55 dBm, 8.17%      7.02 dBm, 9.09%
52 fF, 291 pH, base at 0.88 VCC            7.19 dBm, 9.45%      6.11 dBm, 7.36%
60 fF, 280 pH, base at 0.88 VCC            7.43 dBm, 9.94%      7.07 dBm, 9.16%
62 fF, 277 pH, base at 0.91 VCC            7.47 dBm, 10.21%     7.01 dBm, 9.04%
64 fF, 276 pH, base at 0.88 VCC            7.37 dBm, 9.80%      7.32 dBm, 9.68%
=========================================  ===================  ===================

A lower common-base bias cost gain and P1dB at both corners, because the common-emitter units then
saturate first at the trough. A higher one helped until the fast-capacitor case turned voltage-limited.

Fix
---

The series capacitor is 64 fF with a 276 pH feed, and the divider puts the common-base bias at 0.86 of
VCC. At 0.88 the trim search's operating point failed at slow_cold with 0.2 nH of bond (gmin and
source stepping and the transient operating point all failed at the fourth trial code), while 0.86
and 0.87 converged at every bond and lead, so the bias sits 0.02 below the last value that did.
The figures of the final circuit at every corner and at both crossings are in the design review.
