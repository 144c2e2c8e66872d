* input match: bond resonance, DC block and L section to the driver bases
.subckt match_in PAD OUT VSS
* 63 fF with the 0.35 nH bond and the L section below gives S11 under -12 dB over the 0.2 to 0.5 nH bond range
XCS PAD N1 cap_cmim w=6.49u l=6.49u
* low-frequency loss across the DC block, 40 times its reactance at 24 GHz behind 4 times its capacitance
XRD PAD ND VSS rppd w=1u l=15.89u
XCD ND N1 cap_cmim w=12.98u l=12.98u
XCP N1 VSS cap_cmim w=5.02u l=5.02u
* resonates the 6-unit input
XL1 N1 OUT ind_q15 l=0.906n
XWN1 N1 VSS cparasitic c=5f
.ends match_in
