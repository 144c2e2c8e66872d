* input match: DC block tuned with the bond wire to the driver's feedback input
.subckt match_in PAD OUT VSS
* 0.39 pF DC block and a 55 fF shunt, 22 fF of it resonating the driver's 2 nH bias choke. With the
* shunt, the driver's input reads 51 - j27 Ohm at fast_cold to 57 - j47 Ohm at slow_hot, and the
* DC block is sized for the worst S11 over the corners and the 0.2 to 0.5 nH bond range, about
* -10 dB. The 0.66 pF block that it replaces was centred on tt and gave -8.0 dB at fast_cold.
XCS PAD OUT cap_cmim w=16u l=16u
* low-frequency loss across the DC block, 400 Ohm behind 4 times its capacitance
XRD PAD ND VSS rppd w=1u l=1.29u
XCD ND OUT cap_cmim w=32u l=32u
XCP OUT VSS cap_cmim w=6u l=6u
XWN1 OUT VSS cparasitic c=5f
.ends match_in
