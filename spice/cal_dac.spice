* Five-bit trim DAC of unit current copies, with the half-LSB offset current
.subckt cal_dac VCC VSS VBP B4 B3 B2 B1 B0 CAL_EN IOUT IHALF

* Unit device w=16u l=2u at 10 uA, in moderate inversion and within 2% of its current down to 0.25 V
* across it, which leaves room above IOUT (up to 1.96 V at slow_cold). A code of 16 is 42 units.

* fixed part, 26 units
xbase0 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase1 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase2 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase3 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase4 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase5 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase6 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase7 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase8 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase9 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase10 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase11 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase12 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase13 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase14 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase15 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase16 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase17 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase18 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase19 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase20 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase21 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase22 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase23 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase24 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbase25 IOUT VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* bit 0, 1 unit
xinvp0 b0n B0 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn0 b0n B0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu0_0 d0 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* switches scale with the bit, about 35 mV on at slow_cold
xon0 IOUT b0n d0 VCC sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdump0 VSS B0 d0 VCC sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* bit 1, 2 units
xinvp1 b1n B1 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn1 b1n B1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1_0 d1 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu1_1 d1 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xon1 IOUT b1n d1 VCC sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdump1 VSS B1 d1 VCC sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* bit 2, 4 units
xinvp2 b2n B2 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn2 b2n B2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_0 d2 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu2_1 d2 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu2_2 d2 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu2_3 d2 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xon2 IOUT b2n d2 VCC sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdump2 VSS B2 d2 VCC sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bit 3, 8 units
xinvp3 b3n B3 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn3 b3n B3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_0 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_1 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_2 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_3 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_4 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_5 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_6 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu3_7 d3 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xon3 IOUT b3n d3 VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdump3 VSS B3 d3 VCC sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* bit 4, 16 units
xinvp4 b4n B4 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn4 b4n B4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_0 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_1 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_2 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_3 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_4 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_5 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_6 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_7 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_8 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_9 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_10 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_11 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_12 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_13 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_14 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xu4_15 d4 VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xon4 IOUT b4n d4 VCC sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xdump4 VSS B4 d4 VCC sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* half LSB of replica current, 30 uA, only while CAL_EN is high
xinvph caln CAL_EN VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvnh caln CAL_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhalf0 dh VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xhalf1 dh VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xhalf2 dh VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xonh IHALF caln dh VCC sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire loads
xwvbp VBP VSS cparasitic c=20f
xwout IOUT VSS cparasitic c=10f
.ends cal_dac
