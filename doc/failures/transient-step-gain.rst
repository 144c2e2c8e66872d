Gain lost to the transient's step size
======================================

The power sweeps of ``pcomp`` and of the model bench are transients, while the levels of the sweep and
the model's stage gains come from ``ac`` and S-parameters. At small drive the two must agree. The
first model run at tt did not: the whole path's first step gave 35.59 dB where ``sparam`` gave
35.94 dB at the same corner and leads, and the output stage alone lost 0.31 to 0.35 dB at the four
corners (clean-clone CI run of commit f025399).

Cause
-----

The sweeps ran ``tran 1p STOP 0 2p`` under signoff's ``method=gear``, about 20 steps a period at
24.125 GHz. Gear damps a tone sampled that coarsely. The trapezoidal method does not damp, but with
2 ps steps its frequency warping still shifts the matches' resonances. The post script adds a small
loss of its own, because it resamples the record linearly before it takes the fundamental, and the
linear interpolation of a sine sampled 20 times a period is 0.07 dB low (0.004 dB at 80 samples a
period).

The lowest step of ``pcomp`` against the deck's own ``ac`` gain (26.526 dB) at slow_hot, with the
drawn core extracted and the rest from the schematic, 0.35 nH bond wires, 50 pH bypass leads and
``lgnd`` at its 10 pH default:

.. list-table::
   :header-rows: 1

   * - Method
     - Largest step
     - Lowest step less ``ac`` gain
   * - Gear
     - 2 ps
     - -0.374 dB
   * - trap
     - 2 ps
     - -0.153 dB
   * - trap
     - 1 ps
     - -0.051 dB
   * - trap
     - 0.5 ps
     - -0.016 dB

The Gear row is ``signoff sim signoff/alpine_beacon.toml pcomp --corner slow_hot`` on commit
242041b. The trap rows are copies of that run's deck with ``.options method=trap`` and the largest
step changed, cut after the first step (10 or 14 ns) except the 0.5 ps one, which ran the whole
sweep.

The damping did not make the sweep read low. It costs the most at small drive, so it flattened the
gain curve and moved the compression up. At slow_hot on commit 242041b, with 2 ns steps, Gear at
2 ps gave 8.138 dBm P1dB, 12.53% PAE and 10.18 dBm Psat, and trap at 0.5 ps gave 8.001 dBm, 12.15%
and 9.91 dBm.

Fix
---

``pcomp`` and the model bench's stage sweeps (``model_sweeps``) now set ``.options method=trap`` and
run ``tran 0.5p STOP 0 0.5p``. signoff writes its ``[spice]`` options at the top of the run's deck,
and a later ``.options`` line wins in ngspice, so the deck's method holds while the other benches
keep Gear. A small test deck (a lossless LC tank) confirmed the order. Trap did not ring on the
sweep: the DC power moved 0.009% (slow_hot) and 0.017% (fast_cold) over the linear steps.

``pcomp.py`` prints the deck's ``ac`` gain (``gain_ac_db``), the lowest step's gain (``step_gain_db``,
output power less available input power) and their difference ``gain_error_db``. The row
``pcomp_gain_agreement`` holds the difference within 0.05 dB at every corner. The model bench prints
the same figure of its transistors' sweep as ``transistor_sweep_gain_error_db``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``gain_ac_db``
     - ``gain_error_db``
     - Wall time
   * - tt
     - 30.761
     - -0.0171
     - 370 s
   * - slow_cold
     - 29.829
     - -0.0135
     - 422 s
   * - slow_hot
     - 26.526
     - -0.0160
     - 430 s
   * - fast_cold
     - 34.194
     - -0.0224
     - 479 s

These are ``signoff sim signoff/alpine_beacon.toml pcomp --corner CORNER --at lbond=0.35n --at
lbyp=50p -j 1`` on commits 5b8a072 and 151598c, still with 2 ns steps, one thread each on a machine
shared with other runs. At slow_hot ``sparam`` prints the same ``gain_db`` (26.526 dB, commit
242041b). The same run with Gear at 2 ps took 335 s. The steps are 4 ns now (failure note
"Settling of the power sweep"), and the slow_hot run of ``make pcomp-dwell`` on commit ebdb6df took
709 s with the same ``gain_error_db``.

The model bench with ``MODEL_JOBS=1 signoff sim signoff/alpine_beacon.toml model --corner tt --at
lgnd=0`` on commit ebdb6df gave ``driver_sweep_gain_error_db`` +0.012 dB,
``output_sweep_gain_error_db`` -0.023 dB (0.31 to 0.35 dB before) and
``transistor_sweep_gain_error_db`` -0.010 dB, with ``p1db_error_db`` +0.122 dB, in 1136 s with its
simulations one after another. The rows ``model_driver_sweep_gain`` and ``model_output_sweep_gain``
hold the stage sweeps within 0.05 dB. With ``lgnd`` at 10 pH the stage sweeps do not agree with their
two-ports for another reason (failure note "Stage sweeps of the model with a shared ground lead").

The driver-only sweep of ``make driver-sweep`` still runs Gear at 2 ps, where the driver loses under
0.01 dB.
