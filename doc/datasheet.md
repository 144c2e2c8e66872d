# alpine-beacon datasheet

alpine-beacon is a 24.125 GHz transmit power amplifier for an automotive FMCW radar on IHP SG13G2. It
takes the chirp from the synthesiser at about -26 dBm and delivers 8 dBm at its 1 dB compression
point into 50 Ohm, from a 2.5 V supply, over -40 to 105 C. Two npn13G2 cascodes sit between lumped
L-C matches: a driver of 6 + 6 units at 4 mA and an output stage of 16 + 16 units at 16 mA. The
output stage sets its own quiescent current at power-up. A 5-bit SAR loop trims a current DAC until a
1:8 replica of the output cascode draws the current that the system's 100 uA reference sets through a
pair of matched resistors, so the output stage runs at 16.0 mA whatever the process and temperature
at power-up.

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
COMMIT made by `.ci/run` on a clean clone, at the kit's corners with 0.35 nH bond wires and a 50 pH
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
| Source and load impedance | | 50 | | Ohm |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | RF | 50 Ohm input, reached through 0.2 to 0.5 nH of bond wire |
| RFOUT | output | RF | 50 Ohm output, through the same bond wire range |
| VCC | supply | 2.5 V | driver, bias, DAC, replica, comparator and the level shifters' high side |
| VCCO | supply | 2.5 V | output-stage collector feed, on its own pad |
| VDDD | supply | 1.2 V | SAR logic and the level shifters' low side |
| VSS | ground | | common ground |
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

PERFORMANCE

Note that the gain at fast_cold is high enough (40 dB and more) that -20 dBm at the input already
drives the output stage past its 1 dB point, so the whole-circuit gain at that drive reads about 9 dB
under the small-signal gain. The transistors' power sweeps use steps of at most 2 ps, which read the
output stage's gain 0.32 to 0.36 dB under its small-signal value (failure note "Gain lost to the
transient's step size"), so the P1dB, PAE and Psat figures are on the low side by about that much.

## Calibration

CALIBRATION

## Model

The model (`python/alpine_beacon/model.py`) treats the path as two stages split at the output-stage
base. Each stage is a scikit-rf two-port from its own S-parameters at the corner, with the other stage
still biased, and a Rapp law, Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p), fitted to its own drive
sweep. The driver stage is swept into a stand-in of the output stage's input impedance, and the output
stage from a source with the driver's output impedance, both at 24.125 GHz. In the cascade the driver
delivers into the output stage's input, which takes its share of the power available from the driver,
so the model's small-signal gain is exactly that of the cascaded two-ports. The `model` bench of the
run makes these block runs at each corner, and also one power sweep of the whole path on the
transistors, against which the model's output P1dB is judged.

MODEL

Gain against temperature comes from the stage two-ports at -40 to 105 C with the trim code held from a
calibration at 27 C. For the curves over mismatch the output stage's gain follows its current by the
sensitivity that the bench measures one code step up, and its Psat follows the square of its current,
since its swing is current-limited. The model was checked against the transistors only on output
P1dB at each corner's own calibrated bias.

NOISE

## Curves

![S21 and S11 from 0.1 to 60 GHz at the four corners](datasheet_sparam.png)

![Output power and PAE against input power at the four corners](datasheet_power.png)

![Gain against temperature after one calibration at 27 C (model)](datasheet_temperature.png)

![Output power against input power over temperature and mismatch after calibration (model)](datasheet_model_power.png)

The small-signal gain peaks inside the band at every corner, bond and lead. The bump near 2 GHz is the
ballast bypass corner. Every plot is written by `scripts/datasheet_plots.py` from the folder of the run
named above, and each names its source in its title.

## Drawn output core

![Layout of pa_core](pa_core_layout.png)

CORE

## Open items

OPEN
