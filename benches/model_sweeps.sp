* model_sweeps: drive sweep of one stage of the split path from its own generator at 24.125 GHz
* The model bench runs it with the split fixture once for each stage and writes sweep.inc: the swept
* generator's level table, the other generator at 0 V, and the stand-ins, which are the output stage's
* input impedance as the driver's load and the driver's output impedance as the output stage's source,
* both from model_stages at the same corner. Each stage is swept alone, since with both driven at once
* the output stage's drive reached the driver's output, most likely through the common ground lead.
.include benches/rf_fixture.inc
.param hold=1 dwell=2n
.options rshunt=1e12

* trapezoidal integration with steps of at most 0.5 ps, and Sparse with noopiter, as in pcomp and for
* the same reasons
.options method=trap noopiter
.include sweep.inc
.csparam sweep_stop={(hold + levels)*dwell}

* driver stage: 50 Ohm generator through the bond wire, the stand-in load at B2
BRF1 SRC1 0 V = v(amp1)*sin(6.283185307*24.125e9*time)
RSRC1 SRC1 P1 50
LB1 P1 RFIN {lbond}
RDC1 B2 PADDLE 10meg

* output stage: generator with the driver's output impedance, through a DC block into B2C
BRF2 SRC2 PADDLE V = v(amp2)*sin(6.283185307*24.125e9*time)
CDC2 S2B B2C 10n
LB2 RFOUT P4 {lbond}
RLOAD P4 0 50

.save v(amp1) v(amp2) v(b2) v(sl) v(p4) i(vvcc) i(vvcco)
.save v(xdut.repc) v(iref) v(c4l) v(c3l) v(c2l) v(c1l) v(c0l) v(offn)

.control
.include benches/trim_search.inc
tran 0.5p $&sweep_stop 0 0.5p
wrdata sweeps.txt v(amp1) v(amp2) v(b2) v(sl) v(p4) i(vvcc) i(vvcco)
.endc
.end
