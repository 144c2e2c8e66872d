Gain lost to the transient's step size
======================================

The first model run at tt put the model's output P1dB 0.40 dB above the transistors' (8.71 against
8.31 dBm). The model takes its small-signal gain from the stages' S-parameters, while the
transistors' power sweep is a transient, and the two did not agree even at small drive. The
whole path's first step in the sweep gave 35.59 dB, where ``sparam`` gives 35.94 dB at the same
corner and leads.

The loss is in the integration, not in the circuit. The benches run ``tran 1p STOP 0 2p``, so the
largest step is 2 ps, about 20 steps a period at 24.125 GHz, and the Gear method damps a tone that is
sampled that coarsely. The output stage alone, driven from the driver's output impedance in the
model's split fixture at tt, gave these small-signal gains (the same circuit's ``ac`` gives 21.32 dB):

.. list-table::
   :header-rows: 1

   * - Largest step
     - Output-stage gain
   * - 2 ps
     - 20.96 dB
   * - 1 ps
     - 21.14 dB
   * - 0.5 ps
     - 21.28 dB
   * - 0.25 ps
     - 21.31 dB

The driver stage loses under 0.01 dB at 2 ps, so the loss sits in the output stage and its match.
These were 10 ns transients of ``model_sweeps`` at the first drive level, run by hand on the model
bench's tt folder.

We kept the 2 ps step in ``pcomp`` and in the model bench, because 1 ps doubles the two longest runs
of CI. The output stage's own sweep reads 0.31 to 0.35 dB under its two-port at the four corners
(``output_sweep_gain_error_db`` of the model bench in the clean-clone CI run of commit f025399), so the transistors' output P1dB, PAE and
saturated power in CI should read low by about that much, which is on the safe side of their limits. The
model's ``p1db_error_db`` came out at +0.04 to +0.41 dB over the four corners in the same run.
