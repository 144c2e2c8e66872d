* held_gain: the transmit path's gain at 24.125 GHz on the transistors from -40 to 105 C, code of a 27 C trim held
.include benches/rf_fixture.inc
* 1 TOhm from every node to ground, as in the held bench, for the operating points away from 27 C
.options rshunt=1e12

VSRC SRC 0 dc 0 ac 1
RSRC SRC P1 50
LB1 P1 RFIN {lbond}
LB2 RFOUT P2 {lbond}
RP2 P2 0 50

* A reset inside the trim search takes the temperature back to the last .temp card, so the search
* runs at 27 C by .temp and the deck leaves it only afterwards.
.temp 27

.control
.include benches/trim_search.inc
set code = "$&trim_code"

* gain and the driver's emitter voltage (its current times the 316 Ohm ballast) at each temperature
* Each analysis starts a plot of its own, so the figures are carried over in variables.
option temp=-40
op
let emitter = v(xdut.xdrv.e1)
set emitter_cold = "$&emitter"
ac lin 1 24.125G 24.125G
let gain = db(2*v(p2))
set gain_cold = "$&gain"
option temp=27
op
let emitter = v(xdut.xdrv.e1)
set emitter_room = "$&emitter"
ac lin 1 24.125G 24.125G
let gain = db(2*v(p2))
set gain_room = "$&gain"
option temp=105
op
let emitter = v(xdut.xdrv.e1)
set emitter_hot = "$&emitter"
ac lin 1 24.125G 24.125G
let gain = db(2*v(p2))
set gain_hot = "$&gain"

let held_code = $code
let held_gain_cold_db = $gain_cold
let held_gain_room_db = $gain_room
let held_gain_hot_db = $gain_hot
let highest = held_gain_cold_db
if held_gain_room_db > highest
  let highest = held_gain_room_db
end
if held_gain_hot_db > highest
  let highest = held_gain_hot_db
end
let lowest = held_gain_cold_db
if held_gain_room_db < lowest
  let lowest = held_gain_room_db
end
if held_gain_hot_db < lowest
  let lowest = held_gain_hot_db
end
let held_gain_range_db = highest - lowest
let driver_emitter_cold_v = $emitter_cold
let driver_emitter_room_v = $emitter_room
let driver_emitter_hot_v = $emitter_hot
print held_code held_gain_cold_db held_gain_room_db held_gain_hot_db held_gain_range_db
print driver_emitter_cold_v driver_emitter_room_v driver_emitter_hot_v
.endc
.end
