Oscillation through the common ground
=====================================

Every bench used to tie the die's VSS to the simulator's node 0. Once the die's ground reached the
board through 10 pH, shared by the RF returns, the supplies and the bypass leads, the two-port was no
longer stable anywhere. The ``sparam`` bench gave K of -0.58 at tt (0.35 nH, 50 pH) and -0.78 at
fast_cold (0.2 nH, 100 pH) with abs(Delta) of 12.8, and the gain peaked at 20.7 GHz, 22.7 dB above
the band (``signoff sim`` on commit 6a2b117, extracted core).

The output current returns to the board through that inductance, and its voltage appears in series
with the driver's input, so the ground closes a loop around the whole path. The reverse transmission
through the ground alone is about 2 pi f L over 100 Ohm, -36 dB at 24 GHz and -32 dB at 40 GHz, while the path
had 29 to 42 dB of gain and stayed above 20 dB from 10 to 30 GHz. Below the band the output's series
capacitor left the output port almost lossless (abs(S22) of 0.95 to 1.2 from 12 to 18 GHz), so K
failed there first.

The path now gets its gain from feedback, near 20 dB, and the pad is terminated below the band:

- The driver has shunt feedback from its collector to each unit's inner base (240 Ohm with 25 fF
  across it, 0.2 pF a unit to block DC), against its 80 Ohm of base resistors.
- The output stage has 1 kOhm of shunt feedback from its collector to its base (``out_feedback``).
- ``match_out`` has 50 Ohm behind 3 nH from the pad to ground.

Feedback taken to the driver's input terminal, in front of its base resistors, did not work. Its
input resistance then followed the stage's own voltage gain, from 17 Ohm at fast_cold to 125 Ohm at
slow_hot, and no match held S11 under -6 dB over the corners. Behind the base resistors the input
stays at 70 to 110 Ohm. Lowering the gain with the interstage damping (60 Ohm across the feed) instead
met K but left the driver short of current: P1dB at slow_hot fell to about 1.3 dBm, since the driver
had to swing about 6 mA into the output stage for 7 dBm out, against about 2 mA now. Those trials were
AC runs of the ``sparam`` fixture at each corner's trim code and a ``pcomp`` run at slow_hot, outside
the repository.
