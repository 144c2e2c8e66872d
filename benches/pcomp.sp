* pcomp: power sweep at 24.125 GHz, 14 levels around the expected compression, after a settling time
.include benches/rf_fixture.inc

* sweep timing and levels, echoed on probe nodes for the post script
* pref is the available input power that a linear stage would turn into 8 dBm. It is set from the
* small-signal gain below, so that the fine steps fall on the compression at every corner.
* Each step lasts 2 ns, and the first level is held for one dwell before its own. The chokes hold the
* output-stage base under drive, so its current settles within a step. Behind the 1 kOhm feed that it
* replaced, it settled with a time constant of about 3 ns and the steps lasted 4 ns. The hold scales
* with the dwell, so that a slower copy of the sweep is slower throughout.
.param hold=1 dwell=2n pref=-20 gain_ac=0

* 1 TOhm from every node to ground. Without it the first operating point of the trim search at
* fast_cold fails, after gmin and source stepping, on a NaN from the HBTs' thermal limiting.
.options rshunt=1e12

* trapezoidal integration, steps of at most 0.5 ps, and Sparse with noopiter as in sparam
* Gear damps the 24 GHz tone unless its steps are far shorter, and trap with 2 ps steps shifts the matches'
* resonances. This line follows signoff's own options in the run's deck, so it wins.
* KLU ran the sweep in about three quarters of the time, but lost the operating point at 8 of the 16
* codes from 8 to 23 at the cold crossing of slow HBTs with fast passives, 3 at the other cold
* crossing and one at slow_hot. Sparse with noopiter solved all 176 at the four corners and the seven
* crossings (make op-scan, failure note 'Operating points at -40 C').
.options method=trap noopiter

VSETTLE SETTLE 0 {hold*dwell*1e9}
RSETTLE SETTLE 0 1k
VDWELL DWELL 0 {dwell*1e9}
RDWELL DWELL 0 1k
VPREF PREF 0 {pref}
RPREF PREF 0 1k
VGAINAC GAINAC 0 {gain_ac}
RGAINAC GAINAC 0 1k

* generator: 50 Ohm source whose EMF steps through the levels, with an AC source for the gain estimate
VAMP AMP 0 PWL(
+ 0 {0.632456*exp(0.115129*(pref-22))}
+ {(hold+1)*dwell} {0.632456*exp(0.115129*(pref-22))} {(hold+1)*dwell+20p} {0.632456*exp(0.115129*(pref-19))}
+ {(hold+2)*dwell} {0.632456*exp(0.115129*(pref-19))} {(hold+2)*dwell+20p} {0.632456*exp(0.115129*(pref-16))}
+ {(hold+3)*dwell} {0.632456*exp(0.115129*(pref-16))} {(hold+3)*dwell+20p} {0.632456*exp(0.115129*(pref-4))}
+ {(hold+4)*dwell} {0.632456*exp(0.115129*(pref-4))} {(hold+4)*dwell+20p} {0.632456*exp(0.115129*(pref-2))}
+ {(hold+5)*dwell} {0.632456*exp(0.115129*(pref-2))} {(hold+5)*dwell+20p} {0.632456*exp(0.115129*(pref-1))}
+ {(hold+6)*dwell} {0.632456*exp(0.115129*(pref-1))} {(hold+6)*dwell+20p} {0.632456*exp(0.115129*(pref+0))}
+ {(hold+7)*dwell} {0.632456*exp(0.115129*(pref+0))} {(hold+7)*dwell+20p} {0.632456*exp(0.115129*(pref+1))}
+ {(hold+8)*dwell} {0.632456*exp(0.115129*(pref+1))} {(hold+8)*dwell+20p} {0.632456*exp(0.115129*(pref+2))}
+ {(hold+9)*dwell} {0.632456*exp(0.115129*(pref+2))} {(hold+9)*dwell+20p} {0.632456*exp(0.115129*(pref+3))}
+ {(hold+10)*dwell} {0.632456*exp(0.115129*(pref+3))} {(hold+10)*dwell+20p} {0.632456*exp(0.115129*(pref+5))}
+ {(hold+11)*dwell} {0.632456*exp(0.115129*(pref+5))} {(hold+11)*dwell+20p} {0.632456*exp(0.115129*(pref+8))}
+ {(hold+12)*dwell} {0.632456*exp(0.115129*(pref+8))} {(hold+12)*dwell+20p} {0.632456*exp(0.115129*(pref+12))}
+ {(hold+13)*dwell} {0.632456*exp(0.115129*(pref+12))} {(hold+13)*dwell+20p} {0.632456*exp(0.115129*(pref+16))}
+ {(hold+14)*dwell} {0.632456*exp(0.115129*(pref+16))} )
BRF SRCB 0 V = v(amp)*sin(6.283185307*24.125e9*time)
VACIN SRC SRCB dc 0 ac 1
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RLOAD P2 0 50

.save v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(settle) v(dwell) v(pref) v(gainac)
.save v(xdut.repc) v(iref) v(c4l) v(c3l) v(c2l) v(c1l) v(c0l) v(offn)
.save v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2)
.save v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1)
.save v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1)

.control
.include benches/trim_search.inc

* levels from the small-signal gain, which the post script also compares with the lowest step
ac lin 1 24.125G 24.125G
let gain_ac_db = db(2*v(p2))
let level = 8 - gain_ac_db
set level_value = "$&level"
set gain_value = "$&gain_ac_db"
alterparam pref = $level_value
alterparam gain_ac = $gain_value
reset
op
let stop = 1e-9*(v(settle) + 14*v(dwell))
set stop_time = "$&stop"
tran 0.5p $stop_time 0 0.5p
wrdata pcomp.txt v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(xdut.b1) v(xdut.c1) v(xdut.b2) v(xdut.c2) v(xdut.xcore.cbb) v(xdut.xcore.x1) v(xdut.xcore.bi1) v(xdut.xdrv.cbb) v(xdut.xdrv.x1) v(xdut.xdrv.bi1) v(settle) v(dwell) v(pref) v(gainac)
.endc
.end
