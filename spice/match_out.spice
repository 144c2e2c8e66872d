* output match: collector feed from VCCO, DC block and bond resonance
.subckt match_out IN PAD VCCO VSS
* The 306 pH feed and the 52 fF series capacitor with the bond present about 127 Ohm in parallel to
* the collector. Power sweeps at slow_hot gave the best P1dB there (6.0 dBm, against 5.4 at 80 Ohm
* and 5.9 at 175 Ohm).
XLC IN VCCO ind_q15 l=306p
XCS IN PAD cap_cmim w=5.888u l=5.888u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=19.37u
XCD ND PAD cap_cmim w=11.78u l=11.78u
XWP PAD VSS cparasitic c=10f
.ends match_out
