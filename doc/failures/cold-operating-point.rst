Operating points at -40 C
=========================

The power-up benches (``calib``, ``whole`` and ``startup``) start their supplies at 4e-4 of full value,
about 1 mV, and ramp them up. ``pcomp`` solves one operating point for each decision of its trim
search, one for the report at the code found, one for the small-signal gain and one at the start of
its power sweep, each solved from scratch. Two runs at -40 C stopped in these solves, both
with 'timestep too small' in the driver's first HBT:

- ``make mismatch-corners`` lost sample 14 of the 20 at slow_cold. The transient's operating point at
  the 1 mV start failed in ``xdut.xana.xdrv.xqe1``.
- ``pcomp`` at the crossing of slow HBTs and MOS with fast passives at 2.375 V and -40 C
  (``cold_low_hbt_slow``) lost the operating point of the report after the trim search, in
  ``xdut.xdrv.xqe1``. The small-signal gain and the sweep that followed failed in the same way.

Both runs are of commit 4aa3310, schematic simulations.

Cause
-----

Neither stop is in the circuit. Both are in the solve of an operating point, where the plain Newton
start fails, gmin or source stepping meets a NaN from the VBIC thermal limiting, and the outcome
depends on the path that the stepping happens to take.

At the 1 mV start almost nothing conducts, and at -40 C the HBTs' junctions and the MOS devices
between them have almost no conductance. In sample 14 the first Newton start ended on a singular
matrix at the internal gate node of a level shifter's output device, dynamic and true gmin stepping
failed, source stepping met the NaN, and the transient operating point that ngspice tries last stopped
in the driver. The same deck solved the start with ``rshunt=1e12`` or with Sparse in place of KLU, both
after gmin stepping and the NaN, so neither removes the cause.

In ``pcomp`` every operating point is solved from scratch at full supply and reaches gmin stepping,
as in ``sparam`` (failure note 'KLU and the operating point over temperature'), and whether that
succeeds changes from one trim code to the next. A deck solved the operating point at each code from 8
to 23 with the replica off, each after a ``reset`` as in the bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes lost with KLU
     - Codes lost with Sparse and ``noopiter``
     - Codes lost with the transient operating point
   * - ``cold_low_hbt_slow``
     - 13, 14, 15, 19, 21, 22, 23
     - none
     - none
   * - ``cold_low_hbt_fast``
     - 11, 13, 23
     - none
     - not run
   * - slow_cold
     - none
     - 8, 9, 10, 17, 18, 19, 21
     - none
   * - fast_cold
     - 14
     - none
     - not run

Code 15 is the code that the search finds at ``cold_low_hbt_slow``. Sparse with ``noopiter`` only
moves the losses to another corner, so it was tried in the bench and withdrawn. The transient
operating point of ngspice alone (``optran 0 0 0 10n 20u 0``, set again after every ``reset``, since
a ``reset`` drops it) solved all 32 of its points without the NaN, and gave the same output-stage
current as the DC solutions to 0.1 uA. It is the end of a 20 us transient and not a DC solution,
though. After 2 us the current at code 15 was still 0.3 uA short (16.2737 against 16.2740 mA), and
each point took about 14 s against 1.4 to 2.4 s.

Fix
---

``calib``, ``whole`` and ``startup`` start their transients with ``uic``, so no operating point is solved
at the 1 mV start. Every node, inductor current and thermal node starts at zero, as in ``startup_zero``,
and the first step is solved with every capacitance in the matrix. None of the 63 ``calib`` runs of
``make mismatch-corners``, of the 11 ``startup`` runs at the corners and crossings, or of the ``calib``
and ``whole`` runs at the cold crossings printed the NaN or needed gmin stepping. Against the run of
commit 4aa3310 the 19 samples at slow_cold that completed in both give the same figures, apart from
``startup_us``, which moves by at most 1.9 ns (0.1169 to 0.1188 us in sample 17), under the 2 ns
largest step. The corner's own run gives 0.1157 and 0.1159 us. ``startup`` at the cold crossings gives
the same currents with and without ``uic``.

``pcomp`` is not mended. It keeps KLU, and at ``cold_low_hbt_slow`` it still loses its operating point.
The transient operating point is the candidate, once the trim search's decisions and the sweep's
figures have been compared with the DC solutions at every corner, and its cost (about a minute more
for each ``pcomp`` run) has been accepted. Other ways tried at code 15 of ``cold_low_hbt_slow``:

- ``.nodeset`` of every HBT's thermal node to zero (65 nodes) did not help.
- ``rshunt`` of 1e9 or 1e10 Ohm solved it, but only after gmin stepping and the NaN, like Sparse.

Runs
----

``make mismatch-corners`` with the ``calib`` deck of commit 97598a4, 20 samples a corner, with the
default seeds (samples 1 to 20) and with ``MISMATCH_SEED=2`` (signoff's seeds 20001 to 20020). Every
sample completed and calibrated in 7 cycles:

.. list-table::
   :header-rows: 1

   * - Corner
     - Current error, default seeds (%)
     - Current error, seed 2 (%)
   * - slow_cold
     - -2.97 to +3.92
     - -1.52 to +4.08
   * - slow_hot
     - -2.69 to +4.22
     - -1.37 to +4.40
   * - fast_cold
     - -2.14 to +2.60
     - -1.93 to +4.00

The corners' own runs give +1.00, +1.80 and -0.07%.

The two cold crossings, ``signoff sim benches/crossings.toml pcomp calib whole startup --corner
cold_low_hbt_slow,cold_low_hbt_fast --samples 0`` on commit 97598a4, completed all eight runs. In that
commit ``pcomp`` still took Sparse with ``noopiter`` and ``startup`` did not yet start with ``uic``.
``startup`` with ``uic`` (commit 2928652) gave the same currents. ``pcomp`` with KLU again (commit
9baf279) gave the same figures at ``cold_low_hbt_fast`` in 4 minutes against 6 with Sparse. Its deck is
that of commit 4aa3310, so at ``cold_low_hbt_slow`` it loses its operating point as in that run, and
the figures of that column stand only for the run with Sparse.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``cold_low_hbt_slow``
     - ``cold_low_hbt_fast``
   * - Trim code (``pcomp``, ``calib``, ``whole``)
     - 15
     - 20
   * - Calibrated current error (%)
     - +1.71
     - +0.57
   * - Calibration cycles
     - 7
     - 7
   * - Output P1dB (dBm)
     - 8.64
     - 9.18
   * - PAE at P1dB (%)
     - 13.42
     - 15.69
   * - Psat (dBm)
     - 10.82
     - 12.34
   * - Driver compression at P1dB (dB)
     - -0.43
     - -0.32
   * - Gain of ``whole`` (dB)
     - 17.63
     - 20.77
   * - Settled current of ``startup`` (mA)
     - 16.696
     - 14.599

All figures are from schematic simulations.
