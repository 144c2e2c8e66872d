# alpine-beacon datasheet

alpine-beacon is a 24.125 GHz transmit power amplifier for an automotive FMCW radar on IHP SG13G2. At tt it
has about 18 dB of small-signal gain and reaches its output 1 dB compression point of 8.8 dBm into 50 Ohm,
from a 2.5 V supply, and it works over -40 to 105 C on a board whose common ground inductance is up to
10 pH. Two npn13G2 cascodes sit between lumped L-C matches: a driver of 6 + 6 units at 4.4 mA and an
output stage of 16 + 16 units at 16 mA. Both stages carry shunt feedback, so the gain rests on
resistor ratios rather than on the HBTs' gm and fT, and the output pad is terminated below the band.
The driver's feedback arm is an rsil resistor, whose value rises with temperature, so the driver's
gain rises to make up the gm that both stages lose when the die warms, and the gain holds within
about 0.25 dB from -40 to 105 C after one calibration at 27 C (tt). Each stage takes its base bias
through a choke from an emitter follower of its own, so the output stage's current holds under
drive and rises towards saturation as in class AB.
The output stage sets its own quiescent current at power-up. A 5-bit SAR loop trims a current DAC
until a 1:8 replica of the output cascode draws the current that the system's 100 uA reference sets
through a pair of matched resistors, so the output stage runs at 16.0 mA whatever the process and
temperature at power-up.

```
 RFIN -bond- match_in -> pa_driver -> match_inter -> pa_core (output cascode) -> match_out -bond- RFOUT
                              ^                          ^        | replica collector
                              |        bias_mirror ------+        v
  ptat_ref -> cal_dac ------> +                             sense_res (Rs, Rref) <- IREF
                 ^                                                |
             level_up x7  <-  sar_ctrl (1.2 V)  <-  level_down  <- comparator (preamp, StrongARM)
                              CLK  RST_N  DONE  CODE[4:0]
```

Unless a line says otherwise, every figure on this page comes from the `signoff run` of commit
05fe6f6 made by `.ci/run` on a clean clone, with 10 pH of common ground inductance, at the kit's corners with 0.35 nH bond wires and a 50 pH
bypass lead. Its source is given with it: "extracted" means the whole path with the output core
`pa_core` simulated from its drawn and extracted layout (capacitance only) and every other block from
its schematic, and "model" means the Python model of the transmit path, whose parameters come from
block simulations at the same corner.

## Operation

Hold RST_N low while the supplies come up, with CLK running and IREF sinking 100 uA. The reference and
bias start within 0.2 us of the supplies, and the output stage first runs at the current of the reset
code 10000. After RST_N rises, the logic powers the replica and comparator at the first rising CLK edge,
holds the code for one cycle and then takes one decision at each of the next five rising edges. DONE
rises on the seventh edge after the release, the replica and comparator are switched off, and the code
holds until the next reset. The RF input can be driven from then on. A new calibration needs a new
reset, for example after a large change of temperature, since the code is held while the die warms.

## Ground

The die has one ground, the exposed paddle. The RF source and load return on the board, so every RF
return, the supply decoupling and the bypass leads share the paddle's downbonds. Every figure on this
page is taken with 10 pH there. The feedback holds the path's gain within a few dB over the corners,
so the loop that this inductance closes around the path stays damped. `make ground-sweep` on commit
8cb3de7 (extracted, with the common-base track) runs the two-port at every corner, bond and lead for
each common ground inductance and gives each stability row's own worst point:

| Row | 0 pH | 5 pH | 10 pH | 15 pH | Limit |
|---|---|---|---|---|---|
| Least Rollett K | 8.94 (fast_cold, 0.2 nH, 100 pH) | 6.07 (slow_cold, 0.2 nH, 100 pH) | 3.02 (fast_cold, 0.2 nH, 100 pH) | 1.75 (fast_cold, 0.2 nH, 100 pH) | at least 1.5 |
| Greatest abs(Delta) | 0.915 (slow_hot, 0.5 nH, 0 pH) | 0.916 (slow_hot, 0.5 nH, 0 pH) | 0.917 (slow_hot, 0.5 nH, 0 pH) | 0.918 (slow_hot, 0.5 nH, 0 pH) | at most 1 |
| Least real part into the driver base (Ohm) | 20.4 (fast_cold, 0.35 nH, 100 pH) | 22.0 (fast_cold, 0.5 nH, 100 pH) | 23.1 (fast_cold, 0.5 nH, 100 pH) | 24.2 (fast_cold, 0.5 nH, 100 pH) | at least 0 Ohm |
| Least real part into the output base (Ohm) | 44.5 (fast_cold, 0.5 nH, 100 pH) | 45.5 (fast_cold, 0.5 nH, 100 pH) | 46.4 (fast_cold, 0.5 nH, 100 pH) | 47.0 (fast_cold, 0.5 nH, 100 pH) | at least 0 Ohm |
| Least loop resistance at the output-stage base (Ohm) | 25.3 (fast_cold, 0.5 nH, 0 pH) | 23.5 (fast_cold, 0.5 nH, 0 pH) | 21.5 (fast_cold, 0.5 nH, 100 pH) | -210 (fast_cold, 0.2 nH, 100 pH) | at least 0 Ohm |
| Least real part into the follower's base (Ohm) | 0.38 (slow_hot, 0.2 nH, 0 pH) | 0.416 (slow_hot, 0.5 nH, 50 pH) | 0.509 (slow_hot, 0.5 nH, 0 pH) | 0.554 (fast_cold, 0.5 nH, 100 pH) | at least 0 Ohm |
| Least gain at 24.125 GHz (dB) | 15.3 (slow_hot, 0.2 nH, 0 pH) | 15.2 (slow_hot, 0.2 nH, 0 pH) | 15.0 (slow_hot, 0.5 nH, 0 pH) | 14.7 (slow_hot, 0.5 nH, 0 pH) | at least 12 dB |
| Worst S11 (dB) | -9.11 (slow_hot, 0.2 nH, 0 pH) | -10.1 (slow_hot, 0.2 nH, 0 pH) | -9.88 (fast_cold, 0.5 nH, 100 pH) | -8.39 (fast_cold, 0.5 nH, 100 pH) | at most -8 dB |

Every row holds up to 10 pH. At 15 pH K is still 1.75, but the nodal loop at the output-stage base
turns negative at fast_cold with a 0.2 nH bond and a 100 pH lead, so the package must keep the common
ground inductance at or under 10 pH.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VCC, VCCO | 2.375 | 2.5 | 2.625 | V |
| VDDD | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -40 | 27 | 105 | C |
| IREF, sunk by the system | | 100 | | uA |
| CLK during calibration | | 10 | 20 | MHz |
| Bond wire at each RF port | 0.2 | 0.35 | 0.5 | nH |
| Bypass lead inductance | 0 | 50 | 100 | pH |
| Common ground inductance, paddle to board | 0 | 10 | 10 | pH |
| Source and load impedance | | 50 | | Ohm |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm input, reached through 0.2 to 0.5 nH of bond wire |
| RFOUT | output | RF | 50 Ohm output, through the same bond wire range |
| VCC | supply | 2.5 V | driver, bias, DAC, replica, comparator and the level shifters' high side |
| VCCO | supply | 2.5 V | output-stage collector feed, on its own pad |
| VDDD | supply | 1.2 V | SAR logic and the level shifters' low side |
| VSS | ground | | the exposed paddle, the die's only ground, shared by the RF returns, the supplies and the bypass leads |
| IREF | input | 2.5 V | 100 uA sunk by the system from the foot of Rref |
| CLK | input | 1.2 V | calibration clock |
| RST_N | input | 1.2 V | active-low reset, calibration starts at its release |
| DONE | output | 1.2 V | high once the trim code is final |
| CODE[4:0] | output | 1.2 V | trim code, for test |
| BYPD, BYPO | passive | | feet of the driver's and the output stage's base bypass capacitors, grounded through their lead |

## Performance by corner

The corners are tt (tt, 2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C), slow_hot (ss, 2.375 V, 105 C)
and fast_cold (ff, 2.625 V, -40 C). Small-signal rows give the range over the nine pairs of bond wire
(0.2, 0.35, 0.5 nH) and bypass lead (0, 50, 100 pH).

| Figure | tt | slow_cold | slow_hot | fast_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Small-signal gain at 24.125 GHz (dB) | 18.0 to 18.9 | 15.9 to 16.6 | 15.0 to 15.7 | 18.6 to 20.2 | at least 12 | extracted |
| Frequency of the highest gain (GHz) | 18.9 to 20.3 | 18.0 to 18.9 | 18.5 to 19.9 | 17.5 to 19.1 | 22 to 26.5 (missed) | extracted |
| Highest gain less the gain at 24.125 GHz (dB) | 4.09 | 5.46 | 4.87 | 2.23 | at most 2 (missed) | extracted |
| Worst S11, 24.0 to 24.25 GHz (dB) | -12.18 | -11.88 | -10.88 | -9.88 | at most -8 (-9 own) | extracted |
| Least Rollett K, 0.1 to 60 GHz | 3.15 | 3.55 | 3.60 | 3.02 | above 1.5 | extracted |
| Greatest \|Delta\| | 0.901 | 0.914 | 0.917 | 0.878 | below 1 | extracted |
| Least real part into the driver's R1 and base where its bypass is inductive (Ohm) | 34.0 | 41.3 | 45.6 | 23.1 | above 0 | extracted |
| Least real part into the output stage's R1 and base where its bypass is inductive (Ohm) | 50.3 | 55.5 | 54.7 | 46.4 | above 0 | extracted |
| Least loop resistance at the output-stage base (Ohm) | 28.5 | 28.2 | 33.2 | 21.5 | above 0 | extracted |
| Least real part into the bias follower's base (Ohm) | 0.54 | 0.53 | 0.51 | 0.58 | above 0 | extracted |
| Output P1dB (dBm) | 8.82 | 8.54 | 7.14 | 8.99 | at least 6 | extracted |
| Input P1dB (dBm) | -8.8 | -6.9 | -7.4 | -9.8 |  | extracted |
| PAE at P1dB (%) | 13.09 | 13.40 | 9.28 | 13.00 | at least 8 | extracted |
| DC power at P1dB (mW) | 57.2 | 51.8 | 53.8 | 60.2 |  | extracted |
| Peak Vcb of any HBT at P1dB (V) | 1.42 | 1.24 | 1.26 | 1.75 | at most 4 | extracted |
| Driver's own gain change at the cascade's P1dB (dB) | -0.36 | -0.32 | -0.21 | -0.48 | at least -0.5 (own) | extracted |
| Gain at -20 dBm in, after calibration (dB) | 18.5 | 16.4 | 15.4 | 19.7 | at least 12 | extracted |
| Start-up, supply at 90% to bias within 5% (us) | 0.108 | 0.128 | 0.128 | 0.094 | at most 2 | extracted |

Every RF bench sees the common-base track inside `pa_core`, from its 16 bases to R1, which the
extraction (capacitance only) leaves out: `make layout` estimates it at 48.2 pH from the drawn strips
over their return metal (`scripts/core_wiring.py`, closed form), and the fixture adds it to the output
stage's bypass lead. The worst S11 has 0.9 dB of margin on its row, which the project holds at -9 dB
for the drawn driver to come. The base rows read the impedance into R1 and the common-base bases
with R1 lifted off its divider node, from where C1 and its lead turn inductive up to 60 GHz (with no
lead the driver's C1 stays capacitive, and the figure is read at 60 GHz). `signoff sim` of `sparam`
at the corners of `make sparam-crossings`, on the circuit of commit c7d1ace, gives at least 22.6 Ohm into the driver's base and 45.1 Ohm into the output stage's over
every crossing of supply and temperature at each process and the seven crossings of the design
review (extracted).

Saturated output power at tt is 11.94 dBm (stretch row, at least 10), and the supply power after
calibration with no RF input is 55.6 mW at tt (at most 80). The frequency of the highest gain, its
excess, the loop resistance at the output-stage base, the real part into the follower's base, the
driver's gain change and S11 at -9 dB are rows of the project's own. With slow HBTs and MOS and fast
resistors and capacitors at 2.375 V and 105 C, a crossing of the ranges that CI runs as the bench
`pcomp_crossing`, the output P1dB is 7.37 dBm, PAE at P1dB 9.45% and the driver's gain change -0.33 dB
(project's rows, at least 6 dBm, 8% and -0.5 dB). The other crossings, the cold ones among them, are
in the design review (`make crossings` on commit 2092e0d, extracted, and the power sweeps again on the
circuit of commit c7d1ace). The power sweeps integrate with
trapezoidal steps of at most 0.5 ps and dwell 2 ns a level, and their lowest step agrees with the
small-signal gain within 0.02 dB at every corner (failure note "Gain lost to the transient's step
size"). At slow_hot five times the dwell moved the output P1dB by 0.04 dB and the PAE by 0.09 point
on an earlier circuit (`make pcomp-dwell` on commit 2503679, extracted, not rerun). The model's figures
by corner are in the next sections.

## Calibration

The search takes exactly seven clock cycles from the release of RST_N to DONE at every corner and in
every mismatch sample. The table gives the final code and the output-stage current after
calibration (`calib` bench, extracted), and the DAC step from that code to the next and the window that truncation
leaves with the half-step offset (model bench, extracted).

| Corner | Final code | Current error after calibration (%) | Current error at the reset code (%) | DAC step (% of target) | Truncation window (%) |
|---|---|---|---|---|---|
| tt | 15 | +1.04 | +3.7 | 2.67 | ±1.34 |
| slow_cold | 22 | +1.00 | -12.3 | 2.22 | ±1.11 |
| slow_hot | 18 | +1.82 | -3.2 | 2.51 | ±1.25 |
| fast_cold | 12 | -0.07 | +11.3 | 2.84 | ±1.42 |

Over 20 fixed-seed mismatch samples at tt the calibrated current error runs from -1.81 to +2.95%,
while at the reset code it spreads from -14.4 to +24.9%. The model puts the residual together from
its terms (`calibration_residual` in the model): the truncation window above, the replica-to-output
ratio of the drawn core (2.13% sigma over 20 samples of `pa_core` alone, taken at three sigma) and the
comparator threshold (at most 0.30 mV against the 400 mV across Rs, `make comparator`, so 0.08%).
At tt that gives -7.81 to +7.81%, inside the ±8% of the specification, with the ratio spread as
the largest term.

## Model

The model (`python/alpine_beacon/model.py`) treats the path as two stages split at the output-stage
base. Each stage is a scikit-rf two-port from its own S-parameters at the corner, with the other stage
still biased, and a Rapp law, Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p), fitted to its own drive
sweep. The driver stage is swept into a stand-in of the output stage's input impedance, and the output
stage from a source with the driver's output impedance, both at 24.125 GHz and each in a transient of
its own with the other stage biased but not driven (failure note "Stage sweeps of the model with a
shared ground lead"). In the cascade the driver
delivers into the output stage's input, which takes its share of the power available from the driver,
so the model's small-signal gain is exactly that of the cascaded two-ports. The `model` bench of the
run makes these block runs at each corner, and also a short power sweep of the whole path on the
transistors, five 1 dB steps about its 1 dB point read against the small-signal gain, against which
the model's output P1dB is judged.

| Corner | Transistors' output P1dB (dBm) | Model output P1dB (dBm) | Difference (dB) |
|---|---|---|---|
| tt | 8.79 | 8.77 | -0.02 |
| slow_cold | 8.50 | 8.37 | -0.13 |
| slow_hot | 7.08 | 7.12 | +0.05 |
| fast_cold | 8.97 | 9.12 | +0.15 |

The transistors' P1dB here is that of the model bench's short sweep about the 1 dB point, read against
the small-signal gain, and lies within 0.06 dB of the full `pcomp` sweep at every corner. The Rapp laws
fit their sweeps within 0.13 dB up to 4 dB of compression. The driver's Psat is the power that it
delivers into the output stage's input. Each stage's sweep agrees with its two-port within 0.031 dB at
its lowest step. In the CI run of commit 62c588a, which swept both stages in one transient, the
driver's sweep read 0.69 to 1.05 dB low and the model's P1dB 0.02 to 0.42 dB high.

Gain against temperature comes from the stage two-ports at -40 to 105 C with the trim code held from a
calibration at 27 C. For the curves over mismatch the output stage's gain follows its current by the
sensitivity that the bench measures one code step up, and its Psat follows the square of its current,
since its swing is current-limited. The model was checked against the transistors only on output
P1dB at each corner's own calibrated bias.

The code found at power-up is held while the die warms or cools, so the model also gives the output
P1dB and the PAE at P1dB at -40 and 105 C with the code that a calibration at 27 C finds at the
corner's process and supply. The bench takes them from the two-ports of its temperature runs, which
trim at 27 C and then hold the code, and from the corner's own laws and feeds, with no transient at
the held code. Each stage keeps the available input power at which it compresses, so its Psat moves
with its own small-signal gain at that temperature. The DC power of each feed moves with the
quiescent current of its supply there, VCCO for the output stage and VCC for the driver and the bias.
VCC feeds the driver and the bias, VCCO the output stage alone, so the model takes the driver's DC
power from VCC in the driver's sweep at the input level, and the output stage's from VCCO in its own
sweep at the power that the driver hands it. The rise of the output stage's base current under drive,
which VCC carries, is left out, well under 1% of the DC power. At the corner's own temperature the same
reading gives the model's PAE, which is set against the transistors' in the table.

We chose that law from the stage sweeps at the held code at tt. `make held-check` reruns those sweeps
at the held code (the deck trims at 27 C and then holds the code at the temperature, with stand-ins and
levels from that temperature's own two-ports) and prints the law's figures beside theirs. At tt a
Psat that followed the square of the held output-stage current, as for a swing limited by current
alone, read the P1dB at 105 C 0.98 dB high and the PAE about 2.5 points high against those sweeps, because
the compression softens at the hot end while the held current rises. The held check gave:

| Corner | Temperature (C) | P1dB, law (dBm) | P1dB, sweep (dBm) | PAE, law (%) | PAE, sweep (%) |
|---|---|---|---|---|---|
| tt | -40 | 8.92 | 8.61 | 14.20 | 13.24 |
| tt | 105 | 8.45 | 8.58 | 11.25 | 11.62 |
| slow_cold | -40 | 8.31 | 8.10 | 13.22 | 12.55 |
| slow_cold | 105 | 7.34 | 7.12 | 9.41 | 8.99 |
| slow_hot | -40 | 8.06 | 8.10 | 12.48 | 12.55 |
| slow_hot | 105 | 7.08 | 7.12 | 8.88 | 8.99 |
| fast_cold | -40 | 9.08 | 8.85 | 13.78 | 13.02 |
| fast_cold | 105 | 9.02 | 8.91 | 11.79 | 11.51 |

These come from `make held-check` on the circuits of commit 1648665 (drawn core extracted, other blocks
from their schematics; the model's sweep decks moved from KLU to Sparse during the run, which leaves
the circuits alone), where every corner trims at 27 C. The law reads the P1dB -0.13 to +0.31 dB and
the PAE -0.37 to +0.96 point from the sweeps. At slow_cold and slow_hot, which hold the same code,
the two model runs of the CI run differ by up to 0.25 dB and 0.7 point, since each fits its own laws. At 105 C,
where the PAE row bites, the sweeps give at least 8.99%, and at -40 C at least 8.10 dBm against the
row's 6 dBm. The driver's own reference moves the driver's current with temperature, which the law
does not follow, so it reads a little high at -40 C.

| Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| Output P1dB at -40 C, code held (dBm) | 8.95 | 8.34 | 8.10 | 9.08 | at least 6 |
| Output P1dB at 105 C, code held (dBm) | 8.48 | 7.37 | 7.12 | 9.03 | |
| PAE at P1dB at -40 C, code held (%) | 14.31 | 13.31 | 12.61 | 13.79 | |
| PAE at P1dB at 105 C, code held (%) | 11.33 | 9.47 | 8.96 | 11.81 | at least 8 |
| Gain range from -40 to 105 C, code held (dB) | 0.28 | 0.81 | 0.81 | 1.02 | at most 2 (stretch, tt) |
| Largest gain change from 27 C, code held (dB) | 0.28 | 0.67 | 0.67 | 0.68 | |
| Model output P1dB less the transistors' (dB) | -0.02 | -0.13 | +0.05 | +0.15 | within ±1 |
| Model PAE at the corner (%) | 12.95 | 12.94 | 9.29 | 13.34 | |
| Transistors' PAE at the corner (%) | 12.99 | 13.30 | 9.16 | 12.94 | |

Every corner comes from the model bench of the CI run named at the top. Each trims at 27 C at the
corner's process and supply before the code is held, so slow_cold and slow_hot hold the same code
and differ only through their own laws. All come from stage runs with the drawn core extracted and the other blocks from their
schematics, except the transistors' PAE, which is the short power sweep of the whole path
(extracted). With the code held the model's gain at tt spans 0.28 dB from -40 to 105 C, against
2.05 dB before the driver's feedback arm moved to rsil and the driver got its own reference (design
review, row DR20), so the stretch row on the range is met.

The output noise at 24.125 GHz comes from `.noise` of the whole path about its trimmed operating point
with 50 Ohm at both ports. ngspice has no periodic noise analysis, so these are estimates that leave
out noise folded by the large-signal swing.

| Corner | Output noise (dBm/Hz) |
|---|---|
| tt | -147.1 |
| slow_cold | -149.4 |
| slow_hot | -148.9 |
| fast_cold | -146.8 |

## Curves

![S21 and S11 from 0.1 to 60 GHz at the four corners](datasheet_sparam.png)

![Output power and PAE against input power at the four corners](datasheet_power.png)

![Gain against temperature after one calibration at 27 C (model)](datasheet_temperature.png)

![Output power against input power over temperature and mismatch after calibration (model)](datasheet_model_power.png)

![Gain, output P1dB and PAE against temperature with the code of a 27 C calibration held, at the four corners (model)](datasheet_held.png)

The small-signal gain is flat-topped: its highest point lies at 17.5 to 20.3 GHz over the corners and
the nine bond and lead points, up to 5.46 dB above the gain at 24.125 GHz (the project's rows on the
peak, open list). The bump
near 2 GHz is the ballast bypass corner. The model's Pout curves at tt take -40, 27 and 105 C with the
code of the 27 C calibration, each at the calibrated current error of the mismatch samples' extremes
(-1.8 and +3.0%) and at none. With the code held, the gain stays within 1.02 dB from -40 to
105 C over the corners. The held-code plot has the 27 C point at tt only, and slow_cold lies under
slow_hot there, since both trim at 27 C at the same process and supply. Every plot is written by
`scripts/datasheet_plots.py` from the folder of the run named above (`scripts/datasheet_plots.py RUN
LABEL`), and each names its source in its title.

## Drawn output core

![Layout of pa_core](pa_core_layout.png)

The core holds the 16 + 16 output units and the 2 + 2 replica units in two mirrored rows of 11
columns at a 15 um pitch, with a dummy column at each end and the replica in the middle column of
both rows. The 2 pF emitter bypass capacitors sit in a field above and below the rows. It measures
177.5 x 298.6 um (53,009 um2), passes the kit's DRC and LVS, and its extraction adds 37.9, 30.1 and
47.7 fF to VSS at IN, OUT and CBB (`signoff extract signoff/pa_core.toml pa_core` on commit d10a2d9). The
replica-to-output ratio error of the core alone, with both bases fed from one node as in the mirror,
is -0.44 to 0.00% over the corners, and 20 mismatch samples at tt give -2.76 to +5.96%, 2.13% sigma
(`signoff run signoff/pa_core.toml` of the same run). The common-base divider was redrawn for a bias
at 0.86 of VCC, which left the area unchanged.

## Open items

Every row of the specification is met at every corner with 10 pH of common ground inductance, and the
stretch rows too. The open cases, each with its full reason in the open list `signoff/pending`, are
these:

| Item | State |
|---|---|
| Frequency of the highest gain and its excess (rows of the project's own) | the flat response peaks at 17.5 to 20.3 GHz and up to 5.46 dB above the band (slow_cold, 0.5 nH, 100 pH) |
| Planted fault `core_bypass_1pf` against K | a listed miss: with C1 at 1 pF K stays at 1.73, and the loop row catches the same slip |
