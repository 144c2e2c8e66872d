* Base bias of the output, replica and driver stages
.subckt bias_mirror VCC VSS IIN REP_EN BDRV BOUT BREP

* Reference device at 0.43 mA. Its 580 Ohm ballast is scaled up so that Vbe plus ballast drop equals an
* output unit's at 1 mA with 200 mV. The 37 kOhm base resistor drops what the 1 kOhm feed drops
* with 16 base currents, so the mirror tracks beta.
xqr IIN qb er VSS npn13G2
xrr er VSS VSS rppd w=4u l=8.64u
xrqb vf qb VSS rppd w=0.5u l=72u

* follower
xqf VCC IIN vf VSS npn13G2 Nx=4
* 4.5 kOhm: about 200 uA at slow_hot, 20 times the replica base current there
xrf vf VSS VSS rppd w=1u l=17u
xcf vf VSS cap_cmim w=30u l=30u
* loop compensation, dominant pole at the reference collector
xcx IIN VSS cap_cmim w=20u l=20u

* output feed, 1 kOhm
xrout vf BOUT VSS rppd w=0.5u l=1.69u

* Driver feed of four units. The driver's 4 mA is a quarter of the output's 16 mA, so four units
* give the same feed drop as the output's one.
xrd1 vf d1 VSS rppd w=0.5u l=1.69u
xrd2 d1 d2 VSS rppd w=0.5u l=1.69u
xrd3 d2 d3 VSS rppd w=0.5u l=1.69u
xrd4 d3 BDRV VSS rppd w=0.5u l=1.69u

* replica feed, eight units, opened and held low by REP_EN
xinvp rep_enb REP_EN VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn rep_enb REP_EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw vf REP_EN r0 VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xrr1 r0 r1 VSS rppd w=0.5u l=1.69u
xrr2 r1 r2 VSS rppd w=0.5u l=1.69u
xrr3 r2 r3 VSS rppd w=0.5u l=1.69u
xrr4 r3 r4 VSS rppd w=0.5u l=1.69u
xrr5 r4 r5 VSS rppd w=0.5u l=1.69u
xrr6 r5 r6 VSS rppd w=0.5u l=1.69u
xrr7 r6 r7 VSS rppd w=0.5u l=1.69u
xrr8 r7 BREP VSS rppd w=0.5u l=1.69u
xhold BREP rep_enb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwiin IIN VSS cparasitic c=10f
xwvf vf VSS cparasitic c=10f
xwbout BOUT VSS cparasitic c=5f
.ends bias_mirror
