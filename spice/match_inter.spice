* interstage match: driver collector load, DC block and L section to the output-stage bases
.subckt match_inter IN OUT VCC VSS
* collector feed from VCC
XLC IN VCC ind_q15 l=0.265n
* 100 Ohm across the feed damps the interstage resonance near 20 GHz, which without it made K negative
XRDMP IN VCC VSS rppd w=2u l=0.5u
* 0.91 pF DC block, with the 95 fF shunt below it turning the driver load down to the 16-unit input
XCS IN N1 cap_cmim w=24.63u l=24.63u
* low-frequency loss across the DC block, 290 Ohm behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=0.851u
XCD ND N1 cap_cmim w=49.27u l=49.27u
XCP N1 VSS cap_cmim w=7.95u l=7.95u
* 78 pH takes out the rest of the 16-unit input reactance
XL1 N1 OUT ind_q15 l=78p
XWN1 N1 VSS cparasitic c=8f
.ends match_inter
