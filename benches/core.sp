* core: replica-to-output current ratio of pa_core alone, output stage servoed to 16 mA
.include spice/ind_q15.spice
.include spice/pa_core.spice

* both bases from one follower node, as in the mirror: the output stage through its 1 nH choke,
* the replica through the enable switch
* The servo drives that node through about the follower's own 130 Ohm. Driven directly, the operating
* point found no solution at slow_hot, because nothing limited the base current between iterations.
XRSRC VS VB 0 rppd w=1.5u l=0.5u
XLFOUT VB B2 ind_q15 l=1n
XSWREP VB VCC BREP 0 sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.7u pd=80.7u
XCORE B2 C2 VCC 0 BYPO BREP REPC pa_core
VCC VCC 0 {vdd}
VMO VCC VCCO 0
XLC C2 VCCO ind_q15 l=1n
LBO BYPO 0 50p

* replica collector held 0.4 V below the supply, as at the calibrated drop across Rs
VREP REPC 0 {vdd-0.4}

* The bias node is servoed so that the output stage draws 16 mA at every corner and sample. The
* tanh bounds it to 0.6..1.6 V, because an unbounded servo starts the operating point at hundreds
* of volts, where self-heating gives NaN. The loop gain near 800 leaves about 0.1% of current error.
BSERVO VS 0 V = 1.1 + 0.5*tanh(4e4*(16m - i(VMO)))

.control
op
let iq_out_ma = 1000*i(vmo)
let iq_rep_ma = -1000*i(vrep)
let ratio_error_pct = 100*(8*iq_rep_ma/iq_out_ma - 1)
print iq_out_ma iq_rep_ma ratio_error_pct
.endc
.end
