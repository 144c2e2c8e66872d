* held: output-stage current from -40 to 105 C with the code of a 27 C trim held
.include benches/rf_fixture.inc
* 1 TOhm from every node to ground, as in the model's temperature runs, for the operating points
* away from the trim temperature
.options rshunt=1e12
* noopiter as in sparam and pcomp: with the plain Newton start the operating point at -40 C after the
* 27 C trim failed at fast_cold on the copy with the planted PTAT fault, after gmin and source stepping
.options noopiter

* RF ports terminated through their bond wires
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

* The trim search resets the circuit between decisions, and a reset takes the temperature back to
* the last .temp card, whatever an option set before it. So the deck sets 27 C by .temp, after the
* corner's own card, and moves off it only after the search.
.temp 27

* Each op starts a plot of its own, so the currents are carried over in variables.
.control
* trim at 27 C
.include benches/trim_search.inc
set code = "$&trim_code"
set room = "$&iq_vcco_ma"

* code held at both ends of the range
option temp=-40
op
let iq_ma = -1000*i(vvcco)
set cold = "$&iq_ma"
option temp=105
op
let iq_ma = -1000*i(vvcco)
set hot = "$&iq_ma"

let held_code = $code
let held_iq_cold_ma = $cold
let held_iq_room_ma = $room
let held_iq_hot_ma = $hot
let held_iq_rise_pct = 100*(held_iq_hot_ma/held_iq_cold_ma - 1)
print held_code held_iq_cold_ma held_iq_room_ma held_iq_hot_ma held_iq_rise_pct
.endc
.end
