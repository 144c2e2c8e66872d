Gain drift after one calibration
================================

The model bench puts the small-signal gain at tt, with the code held from a calibration at 27 C, at
38.08 dB at -40 C, 35.93 dB at 27 C and 33.70 dB at 105 C. The largest change from 27 C is 2.23 dB,
against the 2 dB of the specification's stretch row. The other corners drift 2.14 to 2.90 dB (clean-clone
CI run of commit f025399).

The reference is proportional to absolute temperature, so with the code held the output-stage current
rises from 15.25 mA at -40 C to 17.24 mA at 105 C at tt. The gain still falls by 4.4 dB over the range.
How much of that comes from the HBTs and how much from the passives was not separated. The trim step one code up raises the output stage's gain by under 0.02 dB a percent
of current, so the bias alone has little lever on the gain.

No fix was made. A steeper bias slope would raise the hot current and the dissipation, and it was not
tried. The row is a stretch row, so it gates nothing, and it stands on the open list with its figure.
