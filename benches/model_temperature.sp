* model_temperature: the stage two-ports over temperature with the code of a 27 C trim
* The model bench runs it with the split fixture, in which XDUT brings out B2 (match_inter's side) and
* B2C (the output stage's base and its bias feed).
.include benches/rf_fixture.inc
* The plain Newton start fails on every operating point of this deck, and the stepping that follows
* lost operating points at some corners and temperatures, 1 TOhm from every node to ground or not
* (failure note 'Operating points at -40 C'). noopiter goes to gmin stepping at once, which solved all
* seven temperatures at the four corners.
.options noopiter

* driver stage from RFIN to B2, output stage from B2C to RFOUT
* The ports between the stages sit on the die, so they return to its ground PADDLE.
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
LB1 P1 RFIN {lbond}
VP2 B2 PADDLE dc 0 ac 0 portnum 2 z0 50
* the output-stage base keeps its bias behind an ideal DC block, 0.7 mOhm at 24 GHz
VP3 P3 PADDLE dc 0 ac 0 portnum 3 z0 50
CDC3 P3 B2C 10n
VP4 P4 0 dc 0 ac 0 portnum 4 z0 50
LB2 RFOUT P4 {lbond}

* The trim search resets the circuit between decisions, and a reset takes the temperature back to
* the last .temp card, whatever an option set before it. So the deck sets 27 C by .temp, after the
* corner's own card, and moves off it only after the search.
.temp 27

.control
* one trim at 27 C, then the code held from -40 to 105 C
.include benches/trim_search.inc
let code_27 = trim_code
print code_27
foreach temperature -40 -25 0 27 50 75 105
  option temp=$temperature
  sp lin 5 24.0G 24.25G 0
  wrdata temperature_{$temperature}.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
  op
  let iq_ma = -1000*i(vvcco)
  let icc_ma = -1000*i(vvcc)
  echo temperature $temperature C: output-stage current $&iq_ma mA and VCC current $&icc_ma mA
end
.endc
.end
