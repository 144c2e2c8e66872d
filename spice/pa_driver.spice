* driver cascode: 6 + 6 units with ballast, shunt feedback and its own self-bias
.subckt pa_driver IN OUT VCC VSS BYP

* 0.73 mA a unit, 4.4 mA in all at 27 C, set by the driver's own reference in bias_mirror
* ballast 316 Ohm, about 230 mV at that current
* base resistor 480 Ohm a unit (80 Ohm in all) is the input arm of the feedback below, and it keeps the
* input at 70 to 110 Ohm whatever the units' own gain, so S11 holds over the bond range and the corners
* bypass 1.35 pF a unit puts the ballast corner near 0.4 GHz
XRB1 IN BI1 VSS rppd w=1u l=1.595u
XQE1 X1 BI1 E1 VSS npn13G2
XRE1 E1 VSS VSS rppd w=2u l=2.16u
XCE1 E1 VSS cap_cmim w=30u l=30u
XQC1 OUT CBB X1 VSS npn13G2
XRB2 IN BI2 VSS rppd w=1u l=1.595u
XQE2 X2 BI2 E2 VSS npn13G2
XRE2 E2 VSS VSS rppd w=2u l=2.16u
XCE2 E2 VSS cap_cmim w=30u l=30u
XQC2 OUT CBB X2 VSS npn13G2
XRB3 IN BI3 VSS rppd w=1u l=1.595u
XQE3 X3 BI3 E3 VSS npn13G2
XRE3 E3 VSS VSS rppd w=2u l=2.16u
XCE3 E3 VSS cap_cmim w=30u l=30u
XQC3 OUT CBB X3 VSS npn13G2
XRB4 IN BI4 VSS rppd w=1u l=1.595u
XQE4 X4 BI4 E4 VSS npn13G2
XRE4 E4 VSS VSS rppd w=2u l=2.16u
XCE4 E4 VSS cap_cmim w=30u l=30u
XQC4 OUT CBB X4 VSS npn13G2
XRB5 IN BI5 VSS rppd w=1u l=1.595u
XQE5 X5 BI5 E5 VSS npn13G2
XRE5 E5 VSS VSS rppd w=2u l=2.16u
XCE5 E5 VSS cap_cmim w=30u l=30u
XQC5 OUT CBB X5 VSS npn13G2
XRB6 IN BI6 VSS rppd w=1u l=1.595u
XQE6 X6 BI6 E6 VSS npn13G2
XRE6 E6 VSS VSS rppd w=2u l=2.16u
XCE6 E6 VSS cap_cmim w=30u l=30u
XQC6 OUT CBB X6 VSS npn13G2

* common-base bias near 1.8 V, 0.1 mA divider
XRT VCC MID VSS rppd w=1u l=22.9u
XRB MID VSS VSS rppd w=1u l=67.5u
* R1 60 Ohm and C1 0.2 pF. With a 100 pH lead C1 turns inductive near 36 GHz, where the six bases
* show at most -34 Ohm, against about -67 Ohm near 21 GHz with 0.6 pF. At 24 GHz the base sees about
* 63 Ohm, as the output stage's does with 16 units.
XR1 MID CBB VSS rppd w=3.35u l=0.5u
XC1 MID BYP cap_cmim w=11.5u l=11.5u

* shunt feedback from the collector to every inner base
* 240 Ohm against the 80 Ohm input arm sets the driver's gain near 3, so the path's gain rests on
* resistor ratios and not on the HBTs' gm and fT. The 25 fF across it rolls the gain off above the
* band. Without it K fell to 1 near 50 GHz with the bypass lead at 100 pH, and with 17 fF the nodal
* loop at the output-stage base went negative near 26 GHz at fast_cold.
* The feedback arm is rsil (+3100 ppm/K) against the rppd input arm (+170 ppm/K), so the ratio rises
* with temperature and makes up the gm that both stages lose. With the 27 C code held at tt the
* path's gain spans 0.25 dB from -40 to 105 C (make held-gain), against 1.94 dB with an rppd arm.
XRFI OUT FBN VSS rsil w=0.5u l=15.9u
XCPF OUT FBN cap_cmim w=4.08u l=4.08u
* 0.2 pF a unit blocks the collector's DC from each base
XCF1 FBN BI1 cap_cmim w=11.5u l=11.5u
XCF2 FBN BI2 cap_cmim w=11.5u l=11.5u
XCF3 FBN BI3 cap_cmim w=11.5u l=11.5u
XCF4 FBN BI4 cap_cmim w=11.5u l=11.5u
XCF5 FBN BI5 cap_cmim w=11.5u l=11.5u
XCF6 FBN BI6 cap_cmim w=11.5u l=11.5u

* wire loads, estimated
XWIN IN VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
XWCB CBB VSS cparasitic c=8f
.ends pa_driver
