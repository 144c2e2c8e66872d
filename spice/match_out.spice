* output match: collector feed from VCCO, DC block and bond resonance
.subckt match_out IN PAD VCCO VSS
* The 291 pH feed and the 52 fF series capacitor with 0.35 nH of bond present about 120 Ohm in
* parallel to the collector at tt and 105 Ohm at slow_hot. Power sweeps at slow_hot with the centred
* interstage gave 6.65 dBm P1dB here and 6.62 dBm with 85 Ohm.
XLC IN VCCO ind_q15 l=291p
XCS IN PAD cap_cmim w=5.84u l=5.84u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=19.6u
XCD ND PAD cap_cmim w=11.68u l=11.68u
XWP PAD VSS cparasitic c=10f
* 50 Ohm behind 3 nH terminates the pad below the band, where the series capacitor leaves the port
* almost lossless and K fell under 1 near 15 GHz with 10 pH of common ground. In the band it takes
* about 0.1 dB by hand estimate.
XRAB PAD AB VSS rppd w=3.97u l=0.5u
XLAB AB VSS ind_q15 l=3n
.ends match_out
