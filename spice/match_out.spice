* output match: collector feed from VCCO, shunt C, DC block and bond resonance
.subckt match_out IN PAD VCCO VSS
* The feed, the shunt C and the series branch present 80 Ohm in parallel to the collector,
* the class-A load for 1.2 V and 16 mA. The shunt C holds the collector near 30 Ohm at 48 GHz,
* so the second harmonic does not build up there.
XLC IN VCCO ind_q15 l=205p
XCP IN VSS cap_cmim w=6.37u l=6.37u
XCS IN PAD cap_cmim w=6.58u l=6.58u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=15.44u
XCD ND PAD cap_cmim w=13.16u l=13.16u
XWP PAD VSS cparasitic c=10f
.ends match_out
