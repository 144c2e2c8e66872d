Output-stage current falling under drive
========================================

The output stage's 16 bases took their bias from the mirror's follower through 1 kOhm. About 4.6 pF
hangs on that base at low frequency by hand estimate (the interstage DC block with its loss network,
and the 1 pF of the output feedback), and under drive the rectified base current pulled the base
down through the feed. In the CI run of commit 8bd7ce5 at slow_hot the output-stage current fell
from 16.08 mA in the linear steps to 14.64 mA two steps past P1dB and 12.38 mA at the top of the
sweep, with a time constant of 3 to 4 ns behind the sweep's 4 ns steps. With slow HBTs and MOS and
fast resistors and capacitors at 2.375 V and 105 C it fell from 16.14 to 11.63 mA, and PAE at P1dB
was 7.76%.

A resistor cannot both settle that node fast and keep the gain. At slow_hot the base is about 16 Ohm
in series with -j60 to -j73 Ohm, 240 to 350 Ohm in parallel form, and a feed that settles 4.6 pF in
1 ns (about 217 Ohm) would take 3 to 4 dB of the 13.4 dB of gain.

Fix
---

The base is now fed through a 1 nH choke of the Q 15 model from the follower (``xlout`` in
``bias_mirror``), 150 Ohm at 24 GHz against the base's 240 to 350 Ohm, with a loss resistance of
2.3 kOhm, so the gain at slow_hot rose from 14.02 to 14.65 dB (``sparam`` at 0.35 nH and 50 pH, extracted
core). The replica's feed is now the enable switch alone, from the same follower, so no resistor
drop lies between the replica and the output stage.

Removing the output stage's feed drop moved every trim code down by two to nine steps and left the
driver's bases 59 mV below the output stage's at slow_hot, because the driver was fed through 4 kOhm.
The driver then ran at 3.41 mA instead of 4.26 mA (operating points at the trimmed code, extracted
core). The driver now takes its bias through a 2 nH choke into its input as well, and ``match_in``'s
shunt capacitor grew from 35 to 57 fF to resonate that choke in the band. The reference device's
base resistor went from 37 kOhm, which copied the old feed drop, to 370 Ohm.

With both chokes, ``pcomp`` at slow_hot (4 ns steps, extracted core) held the output-stage current
between 16.27 and 16.97 mA over the whole sweep, rising slightly as in class AB, and its settling
moved under one 2 ns step. P1dB moved only from 7.05 to 7.11 dBm and PAE stayed at 9.29%, and
at the fast-passive crossing P1dB was 6.39 dBm and PAE 7.85%. So the falling current was not what
limited compression. The output load was, as the failure note 'Output load across the capacitor
corners' describes.
