* whole: power-up, calibration, then a -20 dBm tone at 24.125 GHz through the whole circuit
.include spice/alpine_beacon.spice

.param vdd=2.5 vddd=1.2
.param ramp=0.1u release=1u tclk=100n
* supplies start from 1 mV, since an HBT with self-heating stalls at exactly zero current
.param static=0

XDUT RFIN RFOUT VCC VCCO VDDD PADDLE IREF CLK RST_N DONE CODE4 CODE3 CODE2 CODE1 CODE0 BYPD BYPO alpine_beacon

* the die's ground reaches the board only through the paddle, lgnd common to every return
.param lgnd=10p
LGND PADDLE 0 {lgnd}

* supplies ramp through their bond wires
VVCC VCCP 0 PWL(0 {vdd*(static + (1-static)*4e-4)} {ramp} {vdd})
LVCC VCCP VCC 0.35n
VVCCO VCCOP 0 PWL(0 {vdd*(static + (1-static)*4e-4)} {ramp} {vdd})
LVCCO VCCOP VCCO 0.35n
VVDDD VDDDP 0 PWL(0 {vddd*(static + (1-static)*4e-4)} {ramp} {vddd})
LVDDD VDDDP VDDD 0.35n

* reference current, sunk by the system and rising with its supply
IIREF IREF 0 PWL(0 {100u*static} {ramp} 100u)
RIREF IREF 0 10meg

* clock 10 MHz (tclk) from 50 Ohm with 0.2 ns edges, and reset released at 1 us
* The clock runs during reset because the logic takes its reset code at the first rising edge.
* Its edges sit a quarter period away from the release, so the two never coincide.
VCLK CLKP 0 PULSE(0 {vddd} {0.15u+tclk/4} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK CLKP CLK 50
VRST RSTP 0 PWL(0 0 {release} 0 {release+0.2n} {vddd})
RRST RSTP RST_N 50

* generator: -20 dBm available from 50 Ohm once the code is held (EMF of 63.2 mV peak)
* 1 TOhm from every node to ground. Without it the step at the tone's start stalled at fast_cold with
* 'timestep too small' in the interstage inductor.
.options rshunt=1e12
.param tone_start=1.8u
VRF SRC 0 SIN(0 63.246m 24.125G {tone_start})
RSRC SRC P1 50
LB1 P1 RFIN 0.35n

* load through the output bond wire, bypass leads
LB2 RFOUT P2 0.35n
RP2 P2 0 50
LBD BYPD PADDLE 50p
* the output lead carries the core's common-base track as in the RF fixture
.include build/gds/pa_core_wiring.inc
LBO BYPO PADDLE {50p + lcbt}

* output loads of the test pins
CDONE DONE 0 50f
CC4 CODE4 0 50f
CC3 CODE3 0 50f
CC2 CODE2 0 50f
CC1 CODE1 0 50f
CC0 CODE0 0 50f

.save v(vcc) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vvcc) i(vvcco) i(vvddd) v(p2) v(src)

* KLU, as in calib, where it took a third less time than Sparse; at the four corners this bench gave
* Sparse's figures
.options klu

.control
* No operating point is solved at the 1 mV start. At -40 C that state leaves the HBTs' junctions
* with almost no conductance, and its solve failed on a NaN from the thermal limiting (failure note
* 'Operating points at -40 C'). With uic every node and thermal node starts at zero instead.
tran 0.5n 1.803u 0 2n uic
wrdata whole_tran.txt v(done) v(p2) v(src) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
