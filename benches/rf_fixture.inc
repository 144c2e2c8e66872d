* transmit path fixture: the analog top level, its supplies, reference and trim lines
.include spice/alpine_beacon.spice

.param lbond=0.35n lbyp=50p
* lgnd is the inductance common to every return: the paddle's downbonds, shared by the RF ports,
* the supplies and the bypass leads
.param lgnd=10p
.param vdd=2.5 vddd=1.2
.param b4=1 b3=0 b2=0 b1=0 b0=0 cal=1
* trim_offset moves the code after the search, for runs with a deliberately wrong trim
.param trim_offset=0

XDUT RFIN RFOUT VCC VCCO VDDD PADDLE IREF BYPD BYPO CALL STRL C4L C3L C2L C1L C0L CMPL alpine_beacon_analog

* the die's ground reaches the board only through the paddle
LGND PADDLE 0 {lgnd}

* supplies through their bond wires, static unless a bench sets a ramp from a start fraction
.param start=1 ramp=1n
VVCC VCCP 0 PWL(0 {vdd*start} {ramp} {vdd})
LVCC VCCP VCC 0.35n
VVCCO VCCOP 0 PWL(0 {vdd*start} {ramp} {vdd})
LVCCO VCCOP VCCO 0.35n
VVDDD VDDDP 0 PWL(0 {vddd*start} {ramp} {vddd})
LVDDD VDDDP VDDD 0.35n

* reference current, sunk by the system
IIREF IREF 0 PWL(0 {100u*start} {ramp} 100u)
RIREF IREF 0 10meg

* trim code and enables, 1.2 V logic through 1 kOhm
VCAL CALP 0 {cal*vddd}
RCAL CALP CALL 1k
VSTR STRP 0 0
RSTR STRP STRL 1k
VC4 C4P 0 {b4*vddd}
RC4 C4P C4L 1k
VC3 C3P 0 {b3*vddd}
RC3 C3P C3L 1k
VC2 C2P 0 {b2*vddd}
RC2 C2P C2L 1k
VC1 C1P 0 {b1*vddd}
RC1 C1P C1L 1k
VC0 C0P 0 {b0*vddd}
RC0 C0P C0L 1k
CCMP CMPL 0 5f
VOFF OFFN 0 {trim_offset}
ROFF OFFN 0 1k

* bypass leads. lcbt is the common-base track inside pa_core, from its 16 bases to R1 and C1, which
* the extraction (capacitance only) lacks: in series with C1 and the lead, so it is added to the lead.
* Every bench on this fixture takes it from the layout's estimate, written by make layout. There is no
* default, so a run without the estimate stops instead of reading 0.
.include build/gds/pa_core_wiring.inc
LBD BYPD PADDLE {lbyp}
LBO BYPO PADDLE {lbyp + lcbt}
