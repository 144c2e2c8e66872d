* interstage match: driver collector load, DC block and L section to the output-stage bases
.subckt match_inter IN OUT VCC VSS
* collector feed from VCC, resonating the driver's output capacitance in the band
XLC IN VCC ind_q15 l=0.612n
* 600 Ohm across the feed damps the interstage. 260 Ohm asked 15% more current swing of the driver
* for the same output power.
XRDMP IN VCC VSS rppd w=2u l=4.397u
* 0.72 pF DC block, with the 118 fF shunt below it turning the driver load down to the 16-unit input
XCS IN N1 cap_cmim w=21.87u l=21.87u
* low-frequency loss across the DC block, 440 Ohm behind 4 times its capacitance
XRD IN ND VSS rppd w=1u l=1.42u
XCD ND N1 cap_cmim w=43.74u l=43.74u
XCP N1 VSS cap_cmim w=8.81u l=8.81u
* 485 pH resonates the 16-unit input near 24 GHz. With 78 pH the whole path peaked near 19 GHz.
XL1 N1 OUT ind_q15 l=485p
XWN1 N1 VSS cparasitic c=8f
.ends match_inter
