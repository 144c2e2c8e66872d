# alpine-beacon datasheet

24.125 GHz transmit power amplifier for FMCW radar on IHP SG13G2, with power-up calibration of its
output-stage bias. Two npn13G2 cascodes (6 + 6 units at 4 mA, 16 + 16 units at 16 mA) sit between lumped
L-C matches, and a 5-bit SAR loop sets the output stage to 16.0 mA against a 100 uA reference current.

Every figure on this page comes from schematic simulation in the `signoff run` of commit 9d53d43 (the
run of `.ci/run` on a clean clone), with the kit's corners, 0.35 nH bond wires and a 50 pH bypass lead
unless a range is given. Nothing here is from an extracted layout yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VCC, VCCO | 2.375 | 2.5 | 2.625 | V |
| VDDD | 1.14 | 1.2 | 1.26 | V |
| Junction temperature range of the corners | -40 | 27 | 105 | C |
| IREF, sunk by the system | | 100 | | uA |
| CLK | | 10 | 20 | MHz |
| Bond wire at each RF port | 0.2 | 0.35 | 0.5 | nH |
| Bypass lead inductance | 0 | 50 | 100 | pH |

## Performance by corner

The corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C), slow_hot (ss, 2.375 V, 105 C) and
fast_cold (ff, 2.625 V, -40 C). Small-signal rows give the range over the nine bond and lead pairs.

| Figure | tt | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| Small-signal gain at 24.125 GHz (dB) | 30.3 to 31.8 | 28.0 to 29.4 | 23.4 to 24.5 | 36.8 to 39.0 | at least 12 |
| Worst S11, 24.0 to 24.25 GHz (dB) | -11.9 | -11.8 | -11.9 | -10.7 | at most -8 |
| Least Rollett K, 0.1 to 60 GHz | 16.3 | 12.9 | 58.5 | 2.45 | above 1.5 |
| Greatest \|Delta\| | 0.969 | 0.970 | 0.967 | 0.974 | below 1 |
| Output P1dB (dBm) | 8.09 | 8.15 | 6.03 | 8.13 | at least 6 |
| Input P1dB (dBm) | -21.7 | -19.4 | -16.6 | -28.5 | |
| PAE at P1dB (%) | 11.9 | 12.8 | **7.76** | 11.4 | at least 8 |
| DC power at P1dB (mW) | 54.0 | 51.1 | 51.3 | 57.1 | |
| Peak Vcb of any HBT at P1dB (V) | 1.78 | 1.57 | 1.36 | 1.82 | at most 4 |
| Gain at -20 dBm in, after calibration (dB) | 29.3 | 28.0 | 23.5 | 30.9 | at least 12 |
| Output-stage current after calibration, error (%) | +0.67 | +1.31 | +1.82 | +0.25 | within ±8 |
| Output-stage current at the reset code, error (%) | -1.8 | -17.3 | -9.3 | +5.6 | |
| Clock cycles from reset release to DONE | 7 | 7 | 7 | 7 | at most 8 |
| Start-up, supply at 90% to bias within 5% (us) | 0.11 | 0.11 | 0.11 | 0.10 | at most 2 |

Saturated output power at tt is 11.2 dBm, and the supply power after calibration with no RF input is
54.2 mW at tt. Over 20 fixed-seed mismatch samples at tt, the calibrated current error runs from -2.2%
to +3.7% and every sample finishes in 7 cycles, while the current at the reset code spreads from -16.6%
to +11.3%.

PAE at slow_hot misses its limit. The output stage there compresses on both its current and its swing
at the same drive, and the failure note on the output load line records the three changes that were
tried.

## Curves

![Output power and PAE against input power at the four corners](datasheet_power.png)

PAE keeps rising past P1dB into saturation, where it peaks at 21 to 22% (17.8% at slow_hot).

![S21 and S11 from 0.1 to 60 GHz at the four corners](datasheet_sparam.png)

Note that the small-signal gain peaks between 18 and 20 GHz, below the band, where the damped
interstage resonance sits, and the gain in the band is 6 to 10 dB under that peak. The bump near 2 GHz
is the ballast bypass corner. The plots are written by `scripts/datasheet_plots.py` from the run's folder.

## Calibration

After RST_N rises, the logic raises `cal_en` at the first rising clock edge, holds the reset code 10000
for one cycle, then takes five decisions on successive rising edges, each from a comparator strobe on
the falling edge before it. DONE rises on the seventh edge after release, and the code holds until the
next reset. Half an LSB of replica current is sourced into the replica collector while comparing, so
the truncation error is centred. The DAC's LSB is 2.5% of the target at tt (``make bias-chain``, with stand-in
stage loads), and the final codes of the four corners are 14 to 25 of 31.

## Not characterised yet

The drawn core and its extraction, the Python model (AM-AM, gain against temperature, calibration
error, noise floor), and the synthesis of the SAR logic through the stock flow are not built. Their rows
are on the open list, `signoff/pending`.
