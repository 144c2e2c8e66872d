Negative resistance behind the output-stage base
================================================

With the driver's feedback resistor bridged by 17 fF, ``sparam`` gave ``nyquist_margin_ohm`` of
-145 Ohm at 26.0 GHz at fast_cold with 0.2 nH and a 100 pH lead, while K stayed at 2.60 (``signoff
sim signoff/alpine_beacon.toml sparam`` on commit 4c9105b, extracted core). The interstage, seen from
the output-stage base, had a negative real part from 24 to 28 GHz (-25 Ohm at 24 GHz, -350 Ohm at
27 GHz), so the series loop through the base crossed zero reactance with a negative resistance.

The driver's own feedback loop turns its output negative there, where its phase lag is largest.
More capacitance across the feedback resistor takes more of the collector swing back at those
frequencies and damps it. With 25 fF the loop resistance is +24 Ohm at that point (same command on a
copy with only that change). Less capacitance raises the gain peak's frequency at the slow corners,
so 25 fF is also the end of that trade (failure note 'Gain peak below the band with feedback').
