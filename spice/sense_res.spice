* Replica and reference sense resistors, identical rppd units in a 1:20 ratio
.subckt sense_res VCC VSS REPC IREFN

* Unit 8 um wide keeps 2 mA at 0.25 mA/um, and its 47 um2 holds Rs against Rref well inside 0.5% (1 sigma).
xrs VCC REPC VSS rppd w=8u l=5.9u

xref1 VCC ref1 VSS rppd w=8u l=5.9u
xref2 ref1 ref2 VSS rppd w=8u l=5.9u
xref3 ref2 ref3 VSS rppd w=8u l=5.9u
xref4 ref3 ref4 VSS rppd w=8u l=5.9u
xref5 ref4 ref5 VSS rppd w=8u l=5.9u
xref6 ref5 ref6 VSS rppd w=8u l=5.9u
xref7 ref6 ref7 VSS rppd w=8u l=5.9u
xref8 ref7 ref8 VSS rppd w=8u l=5.9u
xref9 ref8 ref9 VSS rppd w=8u l=5.9u
xref10 ref9 ref10 VSS rppd w=8u l=5.9u
xref11 ref10 ref11 VSS rppd w=8u l=5.9u
xref12 ref11 ref12 VSS rppd w=8u l=5.9u
xref13 ref12 ref13 VSS rppd w=8u l=5.9u
xref14 ref13 ref14 VSS rppd w=8u l=5.9u
xref15 ref14 ref15 VSS rppd w=8u l=5.9u
xref16 ref15 ref16 VSS rppd w=8u l=5.9u
xref17 ref16 ref17 VSS rppd w=8u l=5.9u
xref18 ref17 ref18 VSS rppd w=8u l=5.9u
xref19 ref18 ref19 VSS rppd w=8u l=5.9u
xref20 ref19 IREFN VSS rppd w=8u l=5.9u

.ends sense_res
