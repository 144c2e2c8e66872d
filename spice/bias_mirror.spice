* Base bias of the output, replica and driver stages
.subckt bias_mirror VCC VSS IIN IDRV REP_EN BDRV BOUT BREP

* Reference device at 0.43 mA. Its 580 Ohm ballast is scaled up so that Vbe plus ballast drop equals an
* output unit's at 1 mA with 200 mV. Both stages are fed through chokes, so no base current drops a
* voltage that the reference must copy, and its 370 Ohm base resistor only isolates it from the ripple on vf.
xqr IIN qb er VSS npn13G2
xrr er VSS VSS rppd w=4u l=8.64u
xrqb vf qb VSS rppd w=1u l=1.2u

* follower
xqf VCC IIN vf VSS npn13G2 Nx=4
* 4.5 kOhm: about 200 uA at slow_hot, 20 times the replica base current there
xrf vf VSS VSS rppd w=1u l=17u
xcf vf VSS cap_cmim w=30u l=30u
* loop compensation, dominant pole at the reference collector
xcx IIN VSS cap_cmim w=20u l=20u

* Output feed. A resistor cannot both hold the base under drive and keep the gain, so the 16 bases
* take vf through a 1 nH choke, 150 Ohm at 24 GHz against the base's 240 to 350 Ohm. With the 1 kOhm
* feed that it replaces, the current fell from 16.1 to 12.4 mA at the top of the sweep at slow_hot.
xlout vf BOUT ind_q15 l=1n

* Driver reference at 40 uA from ptat_ref, a quarter PTAT and three quarters from the output diode,
* so the driver's current rises with temperature and no calibration touches it. The ballast puts a
* driver unit at 0.73 mA at 27 C (tt), 9% over the 0.67 mA that its own ballast was sized for: at
* 0.67 mA the driver compressed by 0.50 dB at the cascade's P1dB at fast_cold.
xqrd IDRV qbd erd VSS npn13G2
xrrd erd VSS VSS rppd w=1u l=31.5u
xrqbd vfd qbd VSS rppd w=1u l=1.2u

* driver follower, about 100 uA
xqfd VCC IDRV vfd VSS npn13G2
xrfd vfd VSS VSS rppd w=1u l=36u
xcfd vfd VSS cap_cmim w=30u l=30u
* loop compensation, dominant pole at the driver reference's collector
xcxd IDRV VSS cap_cmim w=20u l=20u

* Driver feed, a 2 nH choke into the driver's input, so its bases sit at the reference's base
* voltage at every beta. A resistive feed here set the driver 20% low at slow_hot.
xldrv vfd BDRV ind_q15 l=2n

* replica feed from the same node, opened and held low by REP_EN
xinvp rep_enb REP_EN VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn rep_enb REP_EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw vf REP_EN BREP VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xhold BREP rep_enb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwiin IIN VSS cparasitic c=10f
xwvf vf VSS cparasitic c=10f
xwidrv IDRV VSS cparasitic c=10f
xwvfd vfd VSS cparasitic c=10f
xwbout BOUT VSS cparasitic c=5f
.ends bias_mirror
