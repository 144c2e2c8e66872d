# alpine-beacon

alpine-beacon is a 24.125 GHz transmit power amplifier for an automotive FMCW radar transmitter on
IHP SG13G2. Two npn13G2 cascodes sit between lumped L-C matches, and the output stage sets its own
quiescent current at power-up: a 5-bit SAR loop trims a current DAC until a 1:8 replica of the output
cascode draws the current that the system's reference current sets (16.0 mA). The RF path runs from
2.5 V and the calibration logic from 1.2 V, over -40 to 105 C.

```
 RFIN -bond- match_in -> pa_driver -> match_inter -> pa_core (output cascode) -> match_out -bond- RFOUT
                              ^                          ^        | replica collector
                              |        bias_mirror ------+        v
  ptat_ref -> cal_dac ------> +                             sense_res (Rs, Rref) <- IREF
                 ^                                                |
             level_up x7  <-  sar_ctrl (1.2 V)  <-  level_down  <- comparator (preamp, StrongARM)
                              CLK  RST_N  DONE  CODE[4:0]
```

## Results

The table is `build/signoff/alpine_beacon/spec/table.md` of the `signoff run` of commit 05fe6f6 made
by `.ci/run` on a clean clone on 8 cores, which ended with exit 0 in 1031 s, over the 17 minutes
aimed at (open list), its spec stage of the models configuration taking 845 s and its faults stage
86 s. Every row is judged with the die's ground on the board through 10 pH (section Ground). The
output core `pa_core` is simulated there from its drawn and extracted layout (capacitance only), and
every other block from its schematic, which signoff's status column calls "on the schematic". The
model rows come from the model bench, whose block runs use the same netlists. Every binding row of the
specification is met at every corner, with the worst S11 at -9.88 dB, P1dB at least 7.14 dBm and PAE at
least 9.28% (slow_hot), and 7.37 dBm and 9.45% at the crossing of slow HBTs with fast passives. The
real part into each cascode's R1 and base, read with R1 lifted off its divider node where C1 and its
lead are inductive, is at least 23.1 Ohm in the driver and 46.4 Ohm in the output stage. Both
stretch rows are met, the model's gain drift at 0.28 dB of range. `pa_core` ends in SIGNOFF PASS and
`alpine_beacon` in SIGNOFF OPEN: the project's rows on the frequency and excess of the gain peak and
the planted fault `core_bypass_1pf`, a listed miss, stand on the open list `signoff/pending`. The
other five planted faults are caught. Every RF bench sees the common-base track inside the drawn core
(48.2 pH, estimated by `make layout` from the drawn strips, section Tools and running it) in series
with the output stage's bypass lead.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain S21 at 24.125 GHz | at least 12 | 14.963 | dB | slow_hot lbond=0.5n lbyp=0 | 14.963 | 20.153 | met on the schematic |
| Worst S11 over 24.0 to 24.25 GHz | at most -8 | -9.8782 | dB | fast_cold lbond=0.5n lbyp=100p | -19.966 | -9.8782 | met on the schematic |
| Least Rollett K from 0.1 to 60 GHz | at least 1.5 | 3.0207 |  | fast_cold lbond=0.2n lbyp=100p | 3.0207 | 3.8489 | met on the schematic |
| Greatest \|Delta\| from 0.1 to 60 GHz | at most 1 | 0.9173 |  | slow_hot lbond=0.5n lbyp=0 | 0.4362 | 0.9173 | met on the schematic |
| Least real part of the impedance into the driver cascode base, through its R1, where its bypass is inductive, 0.1 to 60 GHz | at least 0 | 23.145 | Ohm | fast_cold lbond=0.5n lbyp=100p | 23.145 | 59.669 | met on the schematic |
| Least real part of the impedance into the output cascode base, through R1, where its bypass is inductive, 0.1 to 60 GHz | at least 0 | 46.379 | Ohm | fast_cold lbond=0.5n lbyp=100p | 46.379 | 76.193 | met on the schematic |
| Output 1 dB compression point into 50 Ohm | at least 6 | 7.1352 | dBm | slow_hot lbond=0.35n lbyp=50p | 7.1352 | 8.9932 | met on the schematic |
| Highest peak collector-base voltage of any HBT at the P1dB drive | at most 4 | 1.7479 | V | fast_cold lbond=0.35n lbyp=50p | 1.2436 | 1.7479 | met on the schematic |
| Power-added efficiency at P1dB, DC power from every 2.5 V and 1.2 V supply | at least 8 | 9.2755 | % | slow_hot lbond=0.35n lbyp=50p | 9.2755 | 13.399 | met on the schematic |
| Saturated output power | at least 10 | 11.944 | dBm | tt lbond=0.35n lbyp=50p | 11.944 | 11.944 | met on the schematic (stretch) |
| Output-stage quiescent current after calibration, error from target | at least -8, at most 8 | 1.8224 | % | slow_hot | -0.0693 | 1.8224 | met on the schematic |
| Output-stage quiescent current after calibration, error from target, every mismatch sample | at least -8, at most 8 | 2.9543 | % | tt sample 12 | -1.806 | 2.9543 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 8 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| Clock cycles from reset release to calibration done, every mismatch sample | at most 8 | 7 | cycles | tt sample 1 | 7 | 7 | met on the schematic |
| Output-stage quiescent current before calibration (reset code), error from target | no limit | 3.7137 | % | tt | -12.329 | 11.295 | measured on the schematic (stretch) |
| Output-stage quiescent current before calibration (reset code), error from target, every mismatch sample | no limit | 20.52 | % | tt sample 1 | -14.382 | 24.917 | measured on the schematic (stretch) |
| Start-up of the self-biased reference and bias: supply at 90% to output-stage current within 5% of its settled reset value | at most 2 | 0.1277 | us | slow_hot | 0.0941 | 0.1277 | met on the schematic |
| Supply power from every 2.5 V and 1.2 V rail after calibration, no RF input | at most 80 | 55.616 | mW | tt | 55.616 | 55.616 | met on the schematic |
| Whole circuit with logic: gain at 24.125 GHz, -20 dBm in, after power-up calibration, typical corner | at least 12 | 18.504 | dB | tt | 18.504 | 18.504 | met on the schematic |
| Whole circuit with logic: gain at 24.125 GHz, -20 dBm in, after power-up calibration | at least 12 | 15.417 | dB | slow_hot | 15.417 | 19.733 | met on the schematic |
| Model output P1dB less the transistors' output P1dB at the same corner | at least -1, at most 1 | 0.1485 | dB | fast_cold | -0.133 | 0.1485 | met on the schematic |
| Model gain drift from -40 to 105 C after one calibration at 27 C | at most 2 | 0.2803 | dB | tt | 0.2803 | 0.2803 | met on the schematic (stretch) |
| Self-checking SAR bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack after routing, slow Liberty corner, 5% derate | at least 0 | 14.497 | ns | tt | 14.497 | 14.497 | met |
| Worst hold slack after routing, fast Liberty corner, 5% derate | at least 0 | 0.17919 | ns | tt | 0.17919 | 0.17919 | met |
| Routing DRC violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output 1 dB compression point into 50 Ohm, slow HBTs and MOS with fast resistors and capacitors, 2.375 V, 105 C | at least 6 | 7.368 | dBm | slow_hot lbond=0.35n lbyp=50p | 7.368 | 7.368 | met on the schematic |
| Power-added efficiency at P1dB, every supply, slow HBTs and MOS with fast resistors and capacitors, 2.375 V, 105 C | at least 8 | 9.4509 | % | slow_hot lbond=0.35n lbyp=50p | 9.4509 | 9.4509 | met on the schematic |
| Change of the driver's own voltage gain from the lowest step of the power sweep to the cascade's P1dB | at least -0.5 | -0.4779 | dB | fast_cold lbond=0.35n lbyp=50p | -0.4779 | -0.2107 | met on the schematic |
| Change of the driver's own voltage gain up to the cascade's P1dB, slow HBTs and MOS with fast resistors and capacitors, 2.375 V, 105 C | at least -0.5 | -0.3346 | dB | slow_hot lbond=0.35n lbyp=50p | -0.3346 | -0.3346 | met on the schematic |
| Worst S11 over 24.0 to 24.25 GHz, with 1 dB of margin on the specification's row | at most -9 | -9.8782 | dB | fast_cold lbond=0.5n lbyp=100p | -19.966 | -9.8782 | met on the schematic |
| Start-up of the reference and bias with supplies rising in 1 ms: end of the ramp to output-stage current within 5% of its settled value | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| Start-up of the reference and bias from an all-zero state with static supplies: t = 0 to output-stage current within 5% of its settled value | at most 2 | 0.1848 | us | slow_cold | 0.1107 | 0.1848 | met on the schematic |
| Least loop resistance at a resonance of the output-stage base, output stage against the interstage match with the driver behind it, 0.1 to 60 GHz | at least 0 | 21.499 | Ohm | fast_cold lbond=0.5n lbyp=100p | 21.499 | 33.267 | met on the schematic |
| Least Rollett K from 0.1 to 60 GHz, bond 0.2 nH, bypass lead 100 pH | at least 1.5 | 3.0207 |  | fast_cold lbond=0.2n lbyp=100p | 3.0207 | 3.5958 | met on the schematic |
| Least loop resistance at a resonance of the output-stage base, 0.1 to 60 GHz, bond 0.2 nH, bypass lead 100 pH | at least 0 | 23.093 | Ohm | fast_cold lbond=0.2n lbyp=100p | 23.093 | 33.265 | met on the schematic |
| Least real part of the impedance into the bias follower's base node, 0.1 to 60 GHz | at least 0 | 0.5089 | Ohm | slow_hot lbond=0.5n lbyp=0 | 0.5089 | 0.6813 | met on the schematic |
| Frequency of the highest small-signal gain S21 from 0.1 to 60 GHz | at least 22, at most 26.5 | 17.463 | GHz | fast_cold lbond=0.2n lbyp=0 | 17.463 | 20.294 | missed on the schematic |
| Highest small-signal gain S21 from 0.1 to 60 GHz less S21 at 24.125 GHz | at most 2 | 5.4568 | dB | slow_cold lbond=0.5n lbyp=100p | 0.6354 | 5.4568 | missed on the schematic |
| Model output P1dB at -40 C at the corner's process and supply, with the trim code of a calibration at 27 C held | at least 6 | 8.1032 | dBm | slow_hot | 8.1032 | 9.0811 | met on the schematic |
| Model PAE at P1dB at 105 C at the corner's process and supply, with the trim code of a calibration at 27 C held, DC power from both 2.5 V supplies | at least 8 | 8.9616 | % | slow_hot | 8.9616 | 11.808 | met on the schematic |
| Rise of the output-stage quiescent current from -40 to 105 C at the corner's process and supply, with the trim code of a calibration at 27 C held | at least 7, at most 20 | 10.635 | % | slow_cold | 10.635 | 14.691 | met on the schematic |
| Gain of the power sweep's lowest step less the small-signal gain at 24.125 GHz, same corner and leads: the transient's integration error | at least -0.05, at most 0.05 | -0.019 | dB | slow_hot lbond=0.35n lbyp=50p | -0.019 | -0.0112 | met on the schematic |
| Small-signal gain of the Rapp law fitted to the driver's transient sweep less the driver's two-port gain, model bench | at least -0.05, at most 0.05 | -0.0123 | dB | slow_hot | -0.0123 | -0.0105 | met on the schematic |
| Small-signal gain of the Rapp law fitted to the output stage's transient sweep less its two-port gain, model bench | at least -0.05, at most 0.05 | -0.0309 | dB | slow_hot | -0.0309 | -0.0105 | met on the schematic |
| Output-stage quiescent current after calibration, error from target, typical corner | at least -8, at most 8 | 1.0423 | % | tt | 1.0423 | 1.0423 | met on the schematic |

The datasheet (`doc/datasheet.md`) has these figures by corner and the curves behind them.

## Ports

The top level is `alpine_beacon` in `spice/alpine_beacon.spice`. Its analog part, `alpine_beacon_analog`,
takes the logic's signals at 1.2 V and is what the RF benches drive with a fixed trim code.

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm input, reached through 0.2 to 0.5 nH of bond wire |
| RFOUT | output | RF | 50 Ohm output, through the same bond wire range |
| VCC | supply | 2.5 V | driver, bias, DAC, replica, comparator and the level shifters' high side |
| VCCO | supply | 2.5 V | output-stage collector feed, on its own pad |
| VDDD | supply | 1.2 V | SAR logic and the level shifters' low side |
| VSS | ground | | the exposed paddle, the die's only ground: every return, RF included, reaches the board through its downbonds |
| IREF | input | 2.5 V | 100 uA sunk by the system from the foot of Rref |
| CLK | input | 1.2 V | calibration clock, 10 MHz nominal, 20 MHz at most |
| RST_N | input | 1.2 V | active-low reset; calibration starts at its release |
| DONE | output | 1.2 V | high once the trim code is final |
| CODE[4:0] | output | 1.2 V | trim code, for test |
| BYPD, BYPO | passive | | feet of the driver's and the output stage's base bypass capacitors, grounded through their lead |

## Bias

The output stage takes its base bias from an emitter follower in `bias_mirror`, whose reference
device carries the DAC's current. Its 16 bases are fed through a 1 nH choke of the Q 15 inductor
model `ind_q15`, outside the drawn core. A choke is stiff below the band and 150 Ohm or more at
24 GHz, so the base holds its voltage under drive without costing gain. The replica takes the same
follower's voltage through its enable switch, so no resistor drop or second Vbe lies between the
replica and the output stage that it stands for.

The driver has a reference of its own, 40 uA at 27 C from `ptat_ref` (one copy of the PTAT core and
three of its output diode), through its own follower and a 2 nH choke into its input. No calibration
touches it, and its current rises with temperature, about 0.92 and 1.10 times its 27 C value at -40
and 105 C (tt). The driver's feedback arm is rsil, whose resistance rises by about 0.3% a kelvin
against 0.02% for the rppd input arm, so the driver's gain rises with temperature and makes up the
gm that both stages lose. With the code of a 27 C trim held, the path's gain on the transistors spans
0.25 dB from -40 to 105 C at tt, against 2.08 dB with an rppd arm and the shared follower (`make
held-gain`, commit cae01fe, table in the design review, row DR20).

## Ground

The part is stable on a real board ground. Every bench places the die's VSS on the board through one
inductance `lgnd`, common to the RF returns, the supplies and the bypass leads, 10 pH by default, and
every row is judged there. The gain is set by feedback in both stages (15.0 to 20.2 dB over the corners
in the CI run of commit 05fe6f6), so the loop that the ground closes around the path stays damped.
`make ground-sweep` runs the two-port at 0, 5, 10 and 15 pH at every corner, bond and lead, and prints
each stability row's own worst point (commit 8cb3de7, table in the datasheet). At 15 pH K is still
1.75, but the nodal loop at the output-stage base turns negative (-209.6 Ohm at fast_cold with 0.2 nH
and 100 pH), while at 10 pH every row holds, so the package must keep the common ground inductance
at or under 10 pH.

## Calibration

At power-up RST_N is low and the code is 10000. At the first rising CLK edge after RST_N rises (E1),
`cal_en` powers the replica feed, the preamplifier and the comparator, and the code is held a whole
cycle. The comparator is strobed on each falling edge from E2.5 and the logic takes one decision at
each rising edge from E3 to E7, clearing the bit under trial when the replica draws more than its
target. DONE rises at E7, seven cycles after release, and `cal_en` falls. While comparing, half an LSB
of replica current is sourced from VCC into the replica collector, so the truncation of the search is
centred on the target.

The `calib` bench releases reset at 1 us, when the reset code's current has settled at every corner,
and ends 1.7 us later. The deck puts its release time on the node RELEASE of its record, and the post
script places its reset and start-up windows by it, so the two cannot disagree.

After calibration the code is held, so the bias follows `ptat_ref` over temperature. Its PTAT and Vbe/R
shares are equal, and with the code of a 27 C trim held the output-stage current rises by 10.6%
(slow), 12.4% (tt) and 14.7% (fast) from -40 to 105 C (`held` bench, commit ee64349). The `held` bench
trims at 27 C and reads that current at both ends of the range, and the project's row `iq_held_rise`
keeps the rise between 7 and 20% at every corner. The planted fault `ptat_share_long` draws xr1 30.5 um
long in place of 20.5 um, which drops the rise to 2.6% at the slow corners and 6.5% at fast_cold
(`held` bench on a patched copy of commit ee64349).
`make model-drift` runs the model's temperature deck alone at tt, on the present circuits and on a copy
with that fault, and prints the model's gain drift of each. On commit 2e64be6 the patched copy lost
its operating point at -25 C, and the model's gain on its other six temperatures spans 2.20 dB
against 2.05 dB clean (design review, row H4).

## Tools and running it

The project needs the `signoff` command of this machine, together with ngspice 45, Icarus Verilog 13,
Magic, Netgen, KLayout, Yosys, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2
kit under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the open list, `signoff/pending`.

```
make main    # set up, build, and run the whole circuit at typical: power-up, calibration, -20 dBm tone
make test    # set up, build, the measurement tests, then signoff run on both configurations
```

There are two configurations. `signoff/pa_core.toml` (kind analog) checks the drawn output core
alone: DRC, LVS, extraction and the replica-to-output ratio of its `core` bench on the extracted
netlist. `signoff/alpine_beacon.toml` (kind models) holds every row of the whole circuit. In it
`pa_core` is simulated from its extracted layout (capacitance only) and every other block from its
schematic. The build draws the core with `layout/pa_core.py` (gdstk) into `build/gds/pa_core.gds`, and
no GDS is committed. The script also records every strip of the core that carries RF current (emitter
stubs and risers, input and output buses, the common-base track and its route to R1) in
`build/gds/pa_core_strips.json`, and `scripts/core_wiring.py` turns them into loop inductances over
their return metal (`python/alpine_beacon/wiring.py` with `inductance.py`, closed form). On commit
7615f59 (`make layout`) the output units' emitters read 12.5 to 48.8 pH by bypass-capacitor row with
the in-phase current of the output risers beside them, the output bus 23.2 pH, the input bus
14.1 pH, and the common-base track 48.2 pH, written to `build/gds/pa_core_wiring.inc`. The RF fixture includes that file, so every RF bench
(`sparam`, `pcomp`, `pcomp_crossing`, `whole`, `calib` and the model's decks) adds the track to the
output stage's bypass lead, and a run without the file stops. A bench of the core with all these
inductances is not built yet. `make test` runs signoff with one job a core. The model bench runs one
deck at a time, and up to three while the signoff run that started it leaves cores idle
(`MODEL_JOBS=idle`), so no more simulators run at once than there are cores. The two faults on the
output-stage bypass aim at rows of one bond and lead (0.2 nH, 100 pH), four `sparam` runs each. The
`pcomp_crossing` bench runs `pcomp` from slow_hot's header with the resistor and capacitor libraries
moved to their fast corner, for the project's rows `op1db_crossing`, `pae_crossing` and
`driver_compression_crossing` at that crossing of the ranges. The power-up transients (`calib`,
`whole`, `startup`) start with `uic` and solve with KLU, and the power sweeps (`pcomp` and the model's
sweeps), `startup_zero` and the decks of operating points alone with Sparse, with `noopiter` where
they solve operating points, which skips the plain Newton start that fails on every operating point
of these decks. KLU lost operating points at some trim codes and corners (failure notes 'KLU and the
operating point over temperature' and 'Operating points at -40 C'), and `make op-scan` solves
`pcomp`'s operating point at every trim code from 8 to 23 at the four corners and seven crossings.
`sparam` solves one operating point for each sweep, with a probe port of 1 GOhm in its `sp` runs, and
reports its trimmed code from the first of them. For the base rows it drives 1 A of AC into each end
of each cascode's R1 in turn, with the leads in place, and takes R1 out of the impedance matrix of its
two nodes, so the figure is the impedance into R1 and the base with R1 lifted off its divider node,
read where the bypass, C1 and its lead, is inductive (`lifted_branch` and `base_resistance_window` in
`python/alpine_beacon/measure.py`). `calib` solves at a relative tolerance of 1e-3, twice
as fast as at the project's 1e-4 with the same figures (start-up within 0.9 ns; `signoff sim` of the
calibration deck of commit 12f8e18 at both tolerances, at the four corners with 20 samples at tt); the
RF benches keep 1e-4. CI's runs of commits b2d7fc9, 80f3833, 1460420, 9287c90 and 05fe6f6 took 1044, 1056, 1119, 1089 and
1031 s on 8 cores, with the spec stage at 825 to 904 s (design review, row DR22).
The `model` bench of the models configuration builds the Python model of the transmit path
(`python/alpine_beacon/model.py`: stage two-ports through scikit-rf, Rapp compression fitted to each
stage's own drive sweep, in which the other stage is biased but not driven, gain against temperature, the trim residual) from block runs at each corner,
runs a short power sweep of the whole path on the transistors (`benches/model_path.sp`, five levels
about the 1 dB point, against the small-signal gain), and prints the difference of their output
P1dB, with the noise floor from `.noise` as an estimate. The model's P1dB and PAE after one
calibration at 27 C, with the code held at -40 and 105 C (rows `op1db_cold_held` and `pae_hot_held`),
come from the stage two-ports at those temperatures and the corner's own laws and feeds, and
`make held-check` sets them beside transistor sweeps at the held code. The gain drift is the range of
the model gain from -40 to 105 C with the code held (`gain_drift_db`), and the largest change from
the gain at 27 C is printed beside it (`gain_change_from_27c_db`): 0.28 and 0.28 dB at tt in the
CI run of commit 05fe6f6, so the stretch row on the range is met. The bench runs its decks one at a
time, and more while cores are idle (`MODEL_JOBS=idle`), since they share the cores with the rest of
the run. A number in `MODEL_JOBS` sets how many run at once.
The build also takes the SAR controller through the stock OpenROAD flow (`make flow`, about a
minute with two threads: 55 s in the clean-clone CI run of commit f025399) into `build/flow/`. The `flow` bench times the routed block one Liberty corner at a
time, and the `logic` bench runs the testbench on the RTL and on the routed netlist.

Both install what they need first (`scripts/setup.sh`: Debian's make and rsync where missing, and the
Python packages of `requirements.txt`). `make ground-sweep` and `make mismatch-corners` run the two-port against
the ground inductance and the calibration's 20 mismatch samples at the three extreme corners. Longer runs are make targets whose results are recorded in
`doc/design_review.rst`: `mismatch-core`, `comparator`, `bias-chain`, `logic-tb`, `calib-20mhz`, `crossings`
(seven crossings of the ranges, the hot and cold, low-supply ones with the HBTs and passives apart among
them), `sparam-crossings` (the two-port at those seven and at every crossing of supply and temperature
at each process), `pae-code-high`, `pcomp-dwell`, `model-dwell`, `held-check`, `model-drift` and `driver-sweep`. `make layout-plot` draws `doc/pa_core_layout.png`
from the built GDS (`scripts/layout_plot.py`). `make touchstone` runs the `sparam` bench at every corner
with 0.35 nH of bond wire and 50 pH of bypass inductance, and writes the two-port of the transmit path
from 0.1 to 60 GHz as `build/touchstone/alpine_beacon_CORNER.s2p` for system simulation
(`scripts/touchstone.py`, through scikit-rf). `make tables` writes the device tables that the stages were sized from
(`doc/tables.png`, generated by `python/alpine_beacon/tables.py`).

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level |
| `layout/` | the gdstk script of the drawn output core |
| `rtl/` | the SAR controller and its Icarus testbench |
| `flow/` | the SAR controller's settings and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks of the sign-off benches and their post scripts |
| `python/alpine_beacon/` | the model of the transmit path, measurement code of the benches, and the table generator |
| `signoff/` | the two configurations, the locked limits and the open list |
| `doc/` | design review, failure notes and plots |
