* model_stages: two-port of each stage, the path split at the output-stage base, at the corner's own trim
* The model bench runs it with the split fixture, in which XDUT brings out B2 (match_inter's side) and
* B2C (the output stage's base and its bias feed).
.include benches/rf_fixture.inc
* 1 TOhm from every node to ground, as in the sweeps. Without it the trim search's operating point
* fails at slow_cold, after gmin and source stepping.
.options rshunt=1e12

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

.control
.include benches/trim_search.inc
let icc_ma = -1000*i(vvcc)
print icc_ma
sp lin 33 20.125G 28.125G 0
wrdata stages.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4

* one code step up from the corner's own trim, for the trim residual and the gain's current sensitivity
* The search starts again from the reset code with the replica on.
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam cal=1
alterparam trim_offset=1
reset
.include benches/trim_search.inc
sp lin 5 24.0G 24.25G 0
wrdata step_up.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
.endc
.end
