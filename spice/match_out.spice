* output match: collector feed from VCCO, DC block and bond resonance
.subckt match_out IN PAD VCCO VSS
* The 276 pH feed and the 64 fF series capacitor with 0.35 nH of bond present about 100 Ohm in
* parallel to the collector. The capacitor's reactance is twice the bond's, so its 10% corner moves
* that load by a fifth either way, and the value balances P1dB between slow_hot (capacitors large)
* and fast capacitors at the same supply and temperature. With the common-base bias at 0.85 of VCC,
* 52 fF gave 6.39 dBm with fast capacitors and 65 fF gave 6.88 dBm at slow_hot.
XLC IN VCCO ind_q15 l=276p
XCS IN PAD cap_cmim w=6.49u l=6.49u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=15.6u
XCD ND PAD cap_cmim w=12.98u l=12.98u
XWP PAD VSS cparasitic c=10f
* 50 Ohm behind 3 nH terminates the pad below the band, where the series capacitor leaves the port
* almost lossless and K fell under 1 near 15 GHz with 10 pH of common ground. In the band it takes
* about 0.1 dB by hand estimate.
XRAB PAD AB VSS rppd w=3.97u l=0.5u
XLAB AB VSS ind_q15 l=3n
.ends match_out
