* model_noise: output noise of the transmit path at 24.125 GHz from .noise, at the trimmed bias
* ngspice has no periodic noise analysis, so this is the small-signal noise about the operating point.
.include benches/rf_fixture.inc

VSRC SRC 0 dc 0 ac 1
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RLOAD P2 0 50

.control
.include benches/trim_search.inc
noise v(p2) vsrc lin 1 24.125G 24.125G
let noise_out = onoise_spectrum
let noise_in = inoise_spectrum
print noise_out noise_in
ac lin 1 24.125G 24.125G
let gain_v = mag(v(p2))
print gain_v
.endc
.end
