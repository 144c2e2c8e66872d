* pcomp: power sweep at 24.125 GHz, 21 steps of 2 ns from -40 to 0 dBm available
.include benches/rf_fixture.inc

* generator: 50 Ohm source whose EMF steps by 2 dB every 2 ns
VAMP AMP 0 PWL(
+ 0 0.0063246 2e-09 0.0063246 2.02e-09 0.0079621 4e-09 0.0079621
+ 4.02e-09 0.010024 6e-09 0.010024 6.02e-09 0.012619 8e-09 0.012619
+ 8.02e-09 0.015887 1e-08 0.015887 1.002e-08 0.02 1.2e-08 0.02
+ 1.202e-08 0.025179 1.4e-08 0.025179 1.402e-08 0.031698 1.6e-08 0.031698
+ 1.602e-08 0.039905 1.8e-08 0.039905 1.802e-08 0.050238 2e-08 0.050238
+ 2.002e-08 0.063246 2.2e-08 0.063246 2.202e-08 0.079621 2.4e-08 0.079621
+ 2.402e-08 0.10024 2.6e-08 0.10024 2.602e-08 0.12619 2.8e-08 0.12619
+ 2.802e-08 0.15887 3e-08 0.15887 3.002e-08 0.2 3.2e-08 0.2
+ 3.202e-08 0.25179 3.4e-08 0.25179 3.402e-08 0.31698 3.6e-08 0.31698
+ 3.602e-08 0.39905 3.8e-08 0.39905 3.802e-08 0.50238 4e-08 0.50238
+ 4.002e-08 0.63246 4.2e-08 0.63246 )
BRF SRC 0 V = v(amp)*sin(6.283185307*24.125e9*time)
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RLOAD P2 0 50

.save v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd)
.save v(xdut.repc) v(iref) v(c4l) v(c3l) v(c2l) v(c1l) v(c0l) v(offn)
.save v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2)
.save v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1)
.save v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1)

.control
.include benches/trim_search.inc

tran 1p 42n 0 2p
wrdata pcomp.txt v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2) v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1) v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1)
.endc
.end
