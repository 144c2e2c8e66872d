* input match: DC block and L section to the driver bases
.subckt match_in PAD OUT VSS
* 1.08 pF DC block; the bond wire is taken up by the L section, which keeps S11 under -10 dB
* over the 0.2 to 0.5 nH bond range at every corner
XCS PAD N1 cap_cmim w=26.8u l=26.8u
* low-frequency loss across the DC block, 250 Ohm behind 4 times its capacitance
XRD PAD ND VSS rppd w=1u l=0.7u
XCD ND N1 cap_cmim w=53.6u l=53.6u
* 11 fF trims the match centre, with the DC block and the inductor from the same search
XCP N1 VSS cap_cmim w=2.74u l=2.74u
* series 0.355 nH takes up the bond wire and the reactance of the 6-unit input
XL1 N1 OUT ind_q15 l=0.355n
XWN1 N1 VSS cparasitic c=5f
.ends match_in
