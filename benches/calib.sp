* calib: power-up and calibration of the whole circuit with its SAR logic, no RF input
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
* The reset code's current settles about 0.2 us after the supplies at the slow corners, and the
* post script reads it over the last cycle before release and against a cycle 0.5 us earlier.
VCLK CLKP 0 PULSE(0 {vddd} {0.15u+tclk/4} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK CLKP CLK 50
VRST RSTP 0 PWL(0 0 {release} 0 {release+0.2n} {vddd})
RRST RSTP RST_N 50
* release time for the post script, which places its windows by it
VRELEASE RELEASE 0 {release}
RRELEASE RELEASE 0 1meg

* RF ports terminated through their bond wires, bypass leads
LB1 RFIN P1 0.35n
RP1 P1 0 50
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

.save v(vcc) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(release)
.save i(vvcc) i(vvcco) i(vvddd)
.csparam calib_stop={release+1.7u}

* KLU: at tt the same 8669 steps and every figure of Sparse, in 47.6 s against 74.5 s
* reltol 1e-3 in place of the project's 1e-4: at tt 4653 steps in 23 s against 8669 in 49 s, and with
* 20 samples at tt and at the other three corners every printed figure the same but startup_us,
* which moves by at most 0.9 ns (0.0996 against 0.0987 us at tt), under the 2 ns largest step.
* The RF benches keep 1e-4: pcomp at slow_hot moved PAE by 0.1 point and whole's gain by 0.3 dB.
.options klu reltol=1e-3

.control
* power-up and calibration, then 1 us with the code held
* No operating point is solved at the 1 mV start. At -40 C that state leaves the HBTs' junctions
* with almost no conductance, and its solve failed on a NaN from the thermal limiting (failure note
* 'Operating points at -40 C'). With uic every node and thermal node starts at zero instead.
tran 0.5n $&calib_stop 0 2n uic
wrdata calib_tran.txt v(vcc) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vvcc) i(vvcco) i(vvddd) v(release)
.endc
.end
