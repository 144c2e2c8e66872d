* output cascode: 16 + 16 units, ballast, self-bias, R1, C1 and the 2 + 2 unit replica
.subckt pa_core IN OUT VCC VSS BYP REPB REPC

* output units, 1 mA each at target
* ballast 200 Ohm (0.2 V at 1 mA): 100 Ohm left the 2-to-16 unit ratio at 2.8% sigma, 200 Ohm brings it under 2%
* base resistor 120 Ohm a unit keeps the input real part positive against the bypassed ballast,
* drawn wide at the least rppd length of 0.5 um
* bypass 2 pF a unit: a smaller one gives the base a negative real part below the band
XRB1 IN BI1 VSS rppd w=1.64u l=0.5u
XQE1 X1 BI1 E1 VSS npn13G2
XRE1 E1 VSS VSS rppd w=4u l=2.81u
XCE1 E1 VSS cap_cmim w=37u l=37u
XQC1 OUT CBB X1 VSS npn13G2
XRB2 IN BI2 VSS rppd w=1.64u l=0.5u
XQE2 X2 BI2 E2 VSS npn13G2
XRE2 E2 VSS VSS rppd w=4u l=2.81u
XCE2 E2 VSS cap_cmim w=37u l=37u
XQC2 OUT CBB X2 VSS npn13G2
XRB3 IN BI3 VSS rppd w=1.64u l=0.5u
XQE3 X3 BI3 E3 VSS npn13G2
XRE3 E3 VSS VSS rppd w=4u l=2.81u
XCE3 E3 VSS cap_cmim w=37u l=37u
XQC3 OUT CBB X3 VSS npn13G2
XRB4 IN BI4 VSS rppd w=1.64u l=0.5u
XQE4 X4 BI4 E4 VSS npn13G2
XRE4 E4 VSS VSS rppd w=4u l=2.81u
XCE4 E4 VSS cap_cmim w=37u l=37u
XQC4 OUT CBB X4 VSS npn13G2
XRB5 IN BI5 VSS rppd w=1.64u l=0.5u
XQE5 X5 BI5 E5 VSS npn13G2
XRE5 E5 VSS VSS rppd w=4u l=2.81u
XCE5 E5 VSS cap_cmim w=37u l=37u
XQC5 OUT CBB X5 VSS npn13G2
XRB6 IN BI6 VSS rppd w=1.64u l=0.5u
XQE6 X6 BI6 E6 VSS npn13G2
XRE6 E6 VSS VSS rppd w=4u l=2.81u
XCE6 E6 VSS cap_cmim w=37u l=37u
XQC6 OUT CBB X6 VSS npn13G2
XRB7 IN BI7 VSS rppd w=1.64u l=0.5u
XQE7 X7 BI7 E7 VSS npn13G2
XRE7 E7 VSS VSS rppd w=4u l=2.81u
XCE7 E7 VSS cap_cmim w=37u l=37u
XQC7 OUT CBB X7 VSS npn13G2
XRB8 IN BI8 VSS rppd w=1.64u l=0.5u
XQE8 X8 BI8 E8 VSS npn13G2
XRE8 E8 VSS VSS rppd w=4u l=2.81u
XCE8 E8 VSS cap_cmim w=37u l=37u
XQC8 OUT CBB X8 VSS npn13G2
XRB9 IN BI9 VSS rppd w=1.64u l=0.5u
XQE9 X9 BI9 E9 VSS npn13G2
XRE9 E9 VSS VSS rppd w=4u l=2.81u
XCE9 E9 VSS cap_cmim w=37u l=37u
XQC9 OUT CBB X9 VSS npn13G2
XRB10 IN BI10 VSS rppd w=1.64u l=0.5u
XQE10 X10 BI10 E10 VSS npn13G2
XRE10 E10 VSS VSS rppd w=4u l=2.81u
XCE10 E10 VSS cap_cmim w=37u l=37u
XQC10 OUT CBB X10 VSS npn13G2
XRB11 IN BI11 VSS rppd w=1.64u l=0.5u
XQE11 X11 BI11 E11 VSS npn13G2
XRE11 E11 VSS VSS rppd w=4u l=2.81u
XCE11 E11 VSS cap_cmim w=37u l=37u
XQC11 OUT CBB X11 VSS npn13G2
XRB12 IN BI12 VSS rppd w=1.64u l=0.5u
XQE12 X12 BI12 E12 VSS npn13G2
XRE12 E12 VSS VSS rppd w=4u l=2.81u
XCE12 E12 VSS cap_cmim w=37u l=37u
XQC12 OUT CBB X12 VSS npn13G2
XRB13 IN BI13 VSS rppd w=1.64u l=0.5u
XQE13 X13 BI13 E13 VSS npn13G2
XRE13 E13 VSS VSS rppd w=4u l=2.81u
XCE13 E13 VSS cap_cmim w=37u l=37u
XQC13 OUT CBB X13 VSS npn13G2
XRB14 IN BI14 VSS rppd w=1.64u l=0.5u
XQE14 X14 BI14 E14 VSS npn13G2
XRE14 E14 VSS VSS rppd w=4u l=2.81u
XCE14 E14 VSS cap_cmim w=37u l=37u
XQC14 OUT CBB X14 VSS npn13G2
XRB15 IN BI15 VSS rppd w=1.64u l=0.5u
XQE15 X15 BI15 E15 VSS npn13G2
XRE15 E15 VSS VSS rppd w=4u l=2.81u
XCE15 E15 VSS cap_cmim w=37u l=37u
XQC15 OUT CBB X15 VSS npn13G2
XRB16 IN BI16 VSS rppd w=1.64u l=0.5u
XQE16 X16 BI16 E16 VSS npn13G2
XRE16 E16 VSS VSS rppd w=4u l=2.81u
XCE16 E16 VSS cap_cmim w=37u l=37u
XQC16 OUT CBB X16 VSS npn13G2

* replica, same unit and ballast, collectors to the sense resistor
XRBR1 REPB BIR1 VSS rppd w=1.64u l=0.5u
XQER1 XR1 BIR1 ER1 VSS npn13G2
XRER1 ER1 VSS VSS rppd w=4u l=2.81u
XCER1 ER1 VSS cap_cmim w=37u l=37u
XQCR1 REPC CBB XR1 VSS npn13G2
XRBR2 REPB BIR2 VSS rppd w=1.64u l=0.5u
XQER2 XR2 BIR2 ER2 VSS npn13G2
XRER2 ER2 VSS VSS rppd w=4u l=2.81u
XCER2 ER2 VSS cap_cmim w=37u l=37u
XQCR2 REPC CBB XR2 VSS npn13G2

* common-base bias near 2.15 V, 0.15 mA divider
* R1 and C1 cannot hold this base still at full swing, so it moves in phase with the collector and the
* common-emitter units run out of headroom at the trough first. Power sweeps at slow_hot with the
* choke-fed base gave P1dB 6.87, 7.09 and 7.19 dBm with this base at 0.80, 0.85 and 0.88 of VCC. At
* 0.88 the trim search's operating point failed at slow_cold, so it sits at 0.86.
XRT VCC MID VSS rppd w=1u l=8.79u
XRB MID VSS VSS rppd w=1u l=55.28u
* R1 60 Ohm keeps the real part into R1 and the base above 45 Ohm where C1 and its lead are inductive
XR1 MID CBB VSS rppd w=3.35u l=0.5u
* C1 0.15 pF, its foot is the bypass port
* With 1 pF the base circuit resonated near 17 GHz with the lead and the collector went negative near 55 GHz
XC1 MID BYP cap_cmim w=10u l=10u
.ends pa_core
