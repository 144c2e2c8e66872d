* startup: reference and bias from the zero-current state with every supply already static
.include benches/rf_fixture.inc

* reset code with the replica and comparator off
.param cal=0

* RF ports terminated through their bond wires
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

* The reference's mirror gates start at the supply and its core nodes at ground, so nothing flows
* until the start-up circuit acts. The supplies are DC sources, so no ramp injects current.
.ic v(xdut.xref.vpt)={vdd} v(xdut.vbp)={vdd} v(xdut.xref.vb)=0 v(xdut.xref.e2)=0 v(xdut.xref.c3)=0 v(xdut.xref.b3)=0

.save i(vvcco) v(xdut.vbp)

.control
tran 1n 2u 0 5n
wrdata startup_tran.txt i(vvcco) v(xdut.vbp)
.endc
.end
