Negative input resistance of the stages
=======================================

With the ballast bypassed by 0.8 pF a unit and the common-base bases behind R1 and C1, both cascodes
showed a negative real part at their inputs at 24 GHz (-0.8 Ohm at the output stage, -6.7 Ohm at the
driver), and the first full chain had a pole on the axis in the band.

Every common-emitter unit now has its own series base resistor (120 Ohm in the output stage, 600 Ohm in
the driver), and the ballast bypass is 2 pF a unit. At tt the output-stage input is then 7 - j20 Ohm
at 24 GHz, and in the signoff run of commit 9d53d43 the whole path has K of at least 2.45 at every
corner, bond and lead.
