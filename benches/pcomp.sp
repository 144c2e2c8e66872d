* pcomp: power sweep at 24.125 GHz, 19 steps of 3 ns from -44 to -8 dBm available
.include benches/rf_fixture.inc

* generator: 50 Ohm source whose EMF steps by 2 dB every 3 ns
VAMP AMP 0 PWL(
+ 0 0.0039905 3e-09 0.0039905 3.02e-09 0.0050238 6e-09 0.0050238
+ 6.02e-09 0.0063246 9e-09 0.0063246 9.02e-09 0.0079621 1.2e-08 0.0079621
+ 1.202e-08 0.010024 1.5e-08 0.010024 1.502e-08 0.012619 1.8e-08 0.012619
+ 1.802e-08 0.015887 2.1e-08 0.015887 2.102e-08 0.02 2.4e-08 0.02
+ 2.402e-08 0.025179 2.7e-08 0.025179 2.702e-08 0.031698 3e-08 0.031698
+ 3.002e-08 0.039905 3.3e-08 0.039905 3.302e-08 0.050238 3.6e-08 0.050238
+ 3.602e-08 0.063246 3.9e-08 0.063246 3.902e-08 0.079621 4.2e-08 0.079621
+ 4.202e-08 0.10024 4.5e-08 0.10024 4.502e-08 0.12619 4.8e-08 0.12619
+ 4.802e-08 0.15887 5.1e-08 0.15887 5.102e-08 0.2 5.4e-08 0.2
+ 5.402e-08 0.25179 5.7e-08 0.25179 )
BRF SRC 0 V = v(amp)*sin(6.283185307*24.125e9*time)
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RLOAD P2 0 50

.save v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd)
.save v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2)
.save v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1)
.save v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1)

.control
.include benches/trim_search.inc

tran 0.5p 57n 0 1p
wrdata pcomp.txt v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2) v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1) v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1)
.endc
.end
