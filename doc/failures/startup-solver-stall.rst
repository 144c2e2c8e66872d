Solver stall in the slow start-up bench
=======================================

The ``startup`` bench ramps every supply over 1 ms and times the output-stage current from the end of
the ramp. At the crossing with slow passives and fast bipolars (``tt_passives_wcs``) the run stopped at
0.219 ms with 'timestep too small' in ``xdut.xdrv.xqe1``, so that crossing had no figure.

Cause
-----

The stall is in the simulator, not in the circuit. At 0.21 to 0.22 ms VCC is near 0.53 V and the
start-up device of ``ptat_ref`` pulls the mirror gate down, so the reference kicks on. The driver takes
no part in that event. Its bases sit at 61 uV and its units at zero current, but every unit still has
its thermal node, and ngspice reports that the VBIC temperature limiting received NaN. Whether Newton
fails there depends only on where the 2 us steps fall:

- with the driver's self-heating off (``selft=0``, a diagnostic copy only) the run goes through;
- with steps of at most 1, 0.5 or 0.25 us, a start at 0.5, 2 or 2.5 mV instead of 1 mV, or
  ``method=trap``, it goes through as well;
- every one of these runs settles to the same 14.818 mA.

We ran the bench at the four corners and the three crossings, each with the ramp starting at 2e-4,
4e-4 and 8e-4 of the supply (21 runs, ``signoff sim benches/crossings.toml startup --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot_low,tt_passives_wcs,tt_passives_bcs --samples 0 --at
start=2e-4,4e-4,8e-4``). With 2 us steps three runs stalled at 0.21 to 0.22 ms, all in the same driver
HBT (tt at 2e-4, slow_hot at 2e-4, ``tt_passives_wcs`` at 4e-4). A 1 TOhm shunt on every node
(``rshunt``) moved the stall to slow_hot instead, and ``itl4=100`` did not help.

Fix
---

The bench now takes steps of at most 0.5 us. All 21 runs then complete, and ``slow_startup_us`` is 0
in every one. The settled current equals that of the 2 us run wherever the latter completed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled output-stage current (mA)
   * - tt
     - 15.710
   * - slow_cold
     - 13.229
   * - slow_hot
     - 14.509
   * - fast_cold
     - 16.903
   * - fast_hot_low
     - 18.820
   * - tt_passives_wcs
     - 14.818
   * - tt_passives_bcs
     - 16.662

The 2 us runs are of commit 73421de and the 0.5 us runs of commit 664a938, all schematic simulations.

The start-up circuit is not proven by this bench
------------------------------------------------

With the start-up device's gate tied low in a copy, the 2 us run at tt stops at 0.494 ms with the same
stall. The design review counted that as the row failing. With 0.5 us steps the same copy runs to the
end and the output stage settles to 15.710 mA, the value of the intact circuit. The same holds at
``tt_passives_wcs`` (14.818 mA). So the reference starts on a 1 ms ramp without its start-up circuit,
and ``bias_startup_slow`` passes whether the start-up circuit works or not. Both copies were run by
hand with ngspice on the decks that signoff wrote for commit 664a938. The start from an all-zero state
with static supplies (failure note 'Start-up runs of the reference', section 'Start from the zero
state') is the bench that shows the start-up circuit is needed.

On the final circuits
---------------------

The stall comes back at another crossing. ``make crossings`` on commit 54435be stopped the 1 ms ramp
at ``tt_passives_bcs`` at 0.40 ms in ``xdut.xdrv.xqe1``, while the other two crossings and the four
corners settled. A copy of the bench with steps of at most 0.25 us settled at ``tt_passives_bcs``
(16.734 mA, the reset current that ``calib`` gives there) and at ``fast_hot_low``, but stalled at
``tt_passives_wcs`` at 0.39 ms in an output-stage HBT. So the outcome still follows where the steps
fall. The crossing stays on the open list with this cause.

``make crossings`` on commit 62c588a, with the bench at steps of at most 0.25 us and the path stable on
10 pH of common ground, finished the 1 ms ramp at all three crossings: 18.906, 14.849 and 16.732 mA at
the end of the ramp at ``fast_hot_low``, ``tt_passives_wcs`` and ``tt_passives_bcs``, each within
0.02% of its settled value. The crossing has left the open list. Since the stall followed where the
steps fell, a later change of the circuit or of the step can bring it back, and a stall is then a
failed run of the bench, never a pass.
