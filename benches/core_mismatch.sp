* core_mismatch: replica-to-output current ratio of pa_core alone
.include spice/ind_q15.spice
.include spice/pa_core.spice

* both bases from one node through feeds in the 1:8 ratio of the bias mirror
VCC VCC 0 2.5
VB VB 0 1.11
RFOUT VB B2 1.5k
RFREP VB BREP 12k
XCORE B2 C2 VCC 0 BYPO BREP REPC pa_core
VMO VCC VCCO 0
XLC C2 VCCO ind_q15 l=1n
LBO BYPO 0 50p
* replica collector held 0.4 V below VCC, as at the calibrated drop across Rs
VREP REPC 0 2.1

.control
op
let iq_out_ma = 1000*i(vmo)
let iq_rep_ma = -1000*i(vrep)
let ratio_error_pct = 100*(8*iq_rep_ma/iq_out_ma - 1)
print iq_out_ma iq_rep_ma ratio_error_pct
.endc
.end
