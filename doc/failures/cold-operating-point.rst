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

``pcomp`` was not mended on that circuit: with KLU it lost the operating point at
``cold_low_hbt_slow``, and with Sparse and ``noopiter`` at slow_cold. The driver's own reference and
its rsil feedback arm then changed the circuit that the solver sees, and the same scan on that circuit
(``make op-scan``, which runs the scan above at every corner and crossing) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes lost with KLU
     - Codes lost with Sparse
     - Codes lost with Sparse and ``noopiter``
   * - ``cold_low_hbt_slow``
     - 9, 10, 12, 15, 18, 19, 21, 23
     - 8 to 11, 16 to 19, 21, 22
     - none
   * - ``cold_low_hbt_fast``
     - 10, 19, 21
     - none
     - none
   * - slow_hot
     - 22
     - none
     - none
   * - fast_cold
     - none
     - 9, 11, 12, 13, 19
     - none
   * - slow_cold, ``hot_low_hbt_slow``
     - none
     - none
     - none

Those runs are of the deck behind ``make op-scan`` with its solver line changed, on commit 1648665.
So ``pcomp`` and the model's power sweeps (``model_path`` and ``model_sweeps``) now solve on Sparse
with ``noopiter``, and ``make op-scan`` on commit 54dbd8c solved all 176 operating points, 16 codes at
the four corners and the seven crossings. A sweep takes about a third longer than on KLU (310 against
240 s at slow_hot, same figures). Which solver loses which code has moved with the circuit before, so
the scan is rerun after a change of the bias or the path, and a lost operating point is a failed run
of the bench, never a pass.

KLU also stopped ``startup_zero`` at slow_cold at 1 ns, where the rails reach their value, on a cut of
the driver's reference with a shorter ballast, in the driver's first HBT and in a second run with
smaller steps in the driver's follower. The same deck ran through on Sparse, so that bench solves on
Sparse too (about 20 s a corner). ``make crossings`` on commit 2092e0d then stopped the slow-ramp
``startup`` at ``tt_passives_wcs`` at 0.40 ms in the driver's follower, on KLU. On Sparse that run and
those at the four corners and at ``tt_passives_bcs``, ``cold_low_hbt_fast`` and ``fast_hot_low`` went
through with the same currents, so ``startup`` solves on Sparse as well.

The first clean-clone CI run of these benches (commit 60b6c5a) then lost two planted faults, because
a run of the patched copy at fast_cold stopped, and signoff takes a fault with a failed run as not
caught. On the copy with ``ptat_share_long`` the ``held`` bench lost its operating point at -40 C after
the 27 C trim, after gmin and source stepping; with ``noopiter``, as in ``sparam`` and ``pcomp``, all four
corners ran (rise 2.66 to 6.49%, caught at every corner), and the intact circuit gave the same rises
as before (10.6 to 14.7%). On the copy with ``ptat_no_startup`` ``startup_zero`` stopped at fast_cold at
1 ns in the DAC's reference device, on Sparse and on KLU alike, and also with the supplies' breakpoint
moved out of the run. With output steps of 2, 0.5 or 0.2 ns in place of 1 ns it ran through, so the
bench now steps by 0.5 ns, and the intact circuit and the copy ran at all four corners (0.110 to
0.185 us intact, 4 us, the end of the run, on the copy).

With the driver's R1 at 60 Ohm and C1 at 0.2 pF (commit c7d1ace), the model's temperature deck
(``benches/model_temperature.sp``), then on KLU with 1 TOhm from every node to ground, lost its
operating point at -25 C at tt and at 0 C at fast_cold in the clean-clone CI run of commit 8cb3de7,
after gmin, source and transient stepping. The bench failed at those corners, and with it every model
row there. The same decks from that run, changed only in their options, gave:

.. list-table::
   :header-rows: 1

   * - Options
     - Temperatures solved of 7 (tt, slow_cold, slow_hot, fast_cold)
   * - KLU, 1 TOhm shunts (the bench as it was)
     - 6, 7, 7, 6
   * - KLU, ``noopiter``, no shunts
     - 7, 7, 7, 7
   * - KLU, ``noopiter``, 1 TOhm shunts
     - 7, 6, 6, 7
   * - KLU alone
     - 7, 6, 6, 7
   * - Sparse, ``noopiter``, no shunts
     - 7, 6, 6, 7
   * - Sparse, ``noopiter``, 1 TOhm shunts
     - 7, 6, 6, 7
   * - Sparse, 1 TOhm shunts
     - 6, 7, 7, 6

The deck now solves with ``noopiter`` on KLU and without the shunts, about 20 s a corner. Where both
solved, the currents agree within 0.1 uA, except at 75 C, where the bench as it was read the VCC
current 1.3% high at tt (6.461 against 6.379 mA) and 0.9% low at the slow corners, off the trend of
the temperatures beside it. The deck with ``noopiter`` reads a smooth trend there.

Runs
----

On the circuit of the fix, ``make mismatch-corners`` with the default seeds (samples 1 to 20) and with
``MISMATCH_SEED=2`` (signoff's seeds 20001 to 20020) on commit 2092e0d completed every one of the 120
samples, each calibrated in 7 cycles:

.. list-table::
   :header-rows: 1

   * - Corner
     - Current error, default seeds (%)
     - Current error, seed 2 (%)
   * - slow_cold
     - -1.52 to +3.67
     - -1.93 to +4.39
   * - slow_hot
     - -2.72 to +3.99
     - -1.78 to +4.51
   * - fast_cold
     - -2.96 to +3.47
     - -1.62 to +3.39

``make crossings`` on the same commit ran ``sparam``, ``pcomp``, ``calib``, ``whole`` and ``startup``
at the seven crossings, the two cold ones among them. Its figures are in the design review, section
'Crossings on the driver's own bias'. On commit 4aa3310, before the fix, the calibration lost sample
14 at slow_cold, and ``pcomp`` its operating point at ``cold_low_hbt_slow``. All figures are from schematic simulations
with the drawn core extracted.
