Loss in the DC-block shunts
===========================

Each coupling capacitor is shunted by a series RC. With 250 Ohm across the 59 fF output capacitor,
whose reactance is 112 Ohm at 24 GHz, the RC branch added about 40 Ohm in series with the load, and
nearly half of the output power was lost in it.

The resistor of each shunt is now 40 times the reactance of its capacitor at 24 GHz, and at least
250 Ohm. It still loads the path below a few GHz, where the capacitor's reactance is large.
