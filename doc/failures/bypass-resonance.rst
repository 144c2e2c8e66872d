Bypass resonance of the output stage
====================================

With C1 at 1 pF and R1 at 30 Ohm, the output stage's base circuit resonated near 17 GHz with a 50 to
100 pH lead, the real part at the bypass port fell to -135 Ohm, the output port showed S22 above 1 near
55 GHz and K dropped to -8 at tt. A larger R1 alone made it worse, because the interstage network's
high Q fed the same resonance through the common-emitter units.

C1 is now 0.15 pF and R1 60 Ohm, and a 100 Ohm resistor across the interstage feed inductor damps the
interstage. K is at least 14 and the bypass port's real part at least 60 Ohm at every corner, bond and
lead (``sparam``).
