* output match: collector feed from VCCO, DC block and bond resonance
.subckt match_out IN PAD VCCO VSS
* The feed and the series branch present about 127 Ohm in parallel to the collector. A power sweep
* at slow_hot put the best P1dB there: 80 Ohm compressed on current, 175 Ohm on swing.
XLC IN VCCO ind_q15 l=306p
XCS IN PAD cap_cmim w=5.888u l=5.888u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=19.37u
XCD ND PAD cap_cmim w=11.78u l=11.78u
XWP PAD VSS cparasitic c=10f
.ends match_out
