Second harmonic at the output
=============================

The first output match was a shunt inductor to VCCO with a series capacitor, a high-pass section. In a
power sweep at tt the output P1dB came out at -2 dBm and the collector swung from 0.9 to 5.1 V, while a
DFT of the load voltage showed more second harmonic than fundamental. The high-pass section presented a
high impedance to the collector at 48 GHz, so the harmonic current built up a large voltage there.

The match then became a feed inductor, a shunt capacitor at the collector and the series DC block.
The shunt capacitor held the collector near 30 Ohm at 48 GHz, and output P1dB at tt rose to 7.3 dBm
(``pcomp``). A later sweep of the load dropped the capacitor again, because the power sweeps gave their
best P1dB at 127 Ohm without it. The harmonic at the collector was not measured after that change.
Output P1dB at tt is 8.1 dBm in the signoff run of commit 9d53d43.
