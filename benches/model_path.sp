* model_path: power sweep of the whole transmit path at 24.125 GHz, five levels about its 1 dB point
.include benches/rf_fixture.inc

* pref is the available input power that a linear path would turn into 8 dBm, set from the
* small-signal gain below as in pcomp. The levels lie 1 dB below pref to 3 dB above it, where the
* 1 dB point falls at every corner, and the small-signal gain is their linear reference.
* The steps last 2 ns, as in pcomp, and the first level is held for one more dwell, because it is
* applied at once from the operating point. The chokes hold the output-stage base under drive, and
* pcomp's P1dB moved by 0.04 dB and its PAE by 0.09 point with 10 ns steps in place of 2 ns at slow_hot.
.param hold=1 dwell=2n pref=-20 gain_ac=0

* 1 TOhm from every node to ground, as in pcomp, for the trim search's operating point at fast_cold
.options rshunt=1e12

* trapezoidal integration with steps of at most 0.5 ps, and Sparse with noopiter, as in pcomp and for
* the same reasons
.options method=trap noopiter

VSETTLE SETTLE 0 {hold*dwell*1e9}
RSETTLE SETTLE 0 1k
VDWELL DWELL 0 {dwell*1e9}
RDWELL DWELL 0 1k
VPREF PREF 0 {pref}
RPREF PREF 0 1k
VGAINAC GAINAC 0 {gain_ac}
RGAINAC GAINAC 0 1k

* generator: 50 Ohm source whose EMF steps through the levels, with an AC source for the gain
VAMP AMP 0 PWL(
+ 0 {0.632456*exp(0.115129*(pref-1))}
+ {(hold+1)*dwell} {0.632456*exp(0.115129*(pref-1))} {(hold+1)*dwell+20p} {0.632456*exp(0.115129*(pref+0))}
+ {(hold+2)*dwell} {0.632456*exp(0.115129*(pref+0))} {(hold+2)*dwell+20p} {0.632456*exp(0.115129*(pref+1))}
+ {(hold+3)*dwell} {0.632456*exp(0.115129*(pref+1))} {(hold+3)*dwell+20p} {0.632456*exp(0.115129*(pref+2))}
+ {(hold+4)*dwell} {0.632456*exp(0.115129*(pref+2))} {(hold+4)*dwell+20p} {0.632456*exp(0.115129*(pref+3))}
+ {(hold+5)*dwell} {0.632456*exp(0.115129*(pref+3))} )
BRF SRCB 0 V = v(amp)*sin(6.283185307*24.125e9*time)
VACIN SRC SRCB dc 0 ac 1
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RLOAD P2 0 50

.save v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(settle) v(dwell) v(pref) v(gainac)
.save v(xdut.repc) v(iref) v(c4l) v(c3l) v(c2l) v(c1l) v(c0l) v(offn)

.control
.include benches/trim_search.inc

* levels from the small-signal gain
ac lin 1 24.125G 24.125G
let gain_ac_db = db(2*v(p2))
let level = 8 - gain_ac_db
set level_value = "$&level"
set gain_value = "$&gain_ac_db"
alterparam pref = $level_value
alterparam gain_ac = $gain_value
reset
op
let stop = 1e-9*(v(settle) + 5*v(dwell))
set stop_time = "$&stop"
tran 0.5p $stop_time 0 0.5p
wrdata path.txt v(p2) v(amp) i(vvcc) i(vvcco) i(vvddd) v(settle) v(dwell) v(pref) v(gainac)
.endc
.end
