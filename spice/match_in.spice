* input match: DC block tuned with the bond wire to the driver's feedback input
.subckt match_in PAD OUT VSS
* 0.66 pF DC block and a 57 fF shunt, 22 fF of it resonating the driver's 2 nH bias choke. The
* driver's input sits near 70 to 110 Ohm with -j14 to -j23 over the corners, so no inductor is
* needed, and S11 stays under -8.1 dB over the 0.2 to 0.5 nH bond range.
XCS PAD OUT cap_cmim w=20.98u l=20.98u
* low-frequency loss across the DC block, 400 Ohm behind 4 times its capacitance
XRD PAD ND VSS rppd w=1u l=1.29u
XCD ND OUT cap_cmim w=41.95u l=41.95u
XCP OUT VSS cap_cmim w=6.15u l=6.15u
XWN1 OUT VSS cparasitic c=5f
.ends match_in
