Start-up runs of the reference
==============================

Three faults of the test setup looked like start-up faults of the reference. MOS junction areas were
first given in square metres of the wrong scale (5.44u for 5.44 um2), which made nF of junction
capacitance that drifted for microseconds. Runs started with uic from all zeros left the PSP devices
with wrong currents and the HBTs stopped with 'timestep too small'. With self-heating on, the all-zero
start still stopped at slow_hot and fast_cold.

Areas are now written in p (5.44p). The ramped benches hold power-up nodes with .ic and never use
uic. Self-heating is off in the reference's own HBTs, which run at 10 uA and heat under 0.2 K, and stays
on everywhere else. The one bench that does use uic is described below.

Start from the zero state
-------------------------

A supply ramp injects current through stray capacitance, and the 1 ms ramp of ``startup`` starts the
reference even with its start-up device held off. So the ``startup_zero`` bench starts from an all-zero
state (``uic``, no operating point) with the supplies at full value from t = 0 behind their 0.35 nH
bond wires and the die's ground behind ``lgnd``. The die's rails charge within 1 ns and ring up to 3.8
to 4.0 V. The mirror gate ``vpt`` follows VCC through the gate capacitance of the mirror, and without
a start-up circuit it settles about 0.34 V below VCC, which leaves the mirror in weak inversion and the
core with no current. From there the start-up device ``xmsu`` must pull ``vpt`` down. The row
``bias_startup_zero`` times the output-stage current at the reset code from t = 0 to within 5% of its
settled value (the mean over the last 0.5 us). A settled current under 4 mA counts as no start and
reads as the whole 4 us run.

The planted fault ``ptat_no_startup`` removes ``xmsu`` in a copy. Both were run with ``signoff sim
signoff/alpine_beacon.toml startup_zero --corner tt,slow_cold,slow_hot,fast_cold -j 2`` and ``signoff
sim benches/crossings.toml startup_zero --corner fast_hot_low,tt_passives_wcs,tt_passives_bcs --samples
0 -j 2`` on commit 48690c3 (the copy with the patch applied), schematic with the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (us)
     - Settled current (mA)
     - Without ``xmsu``: settled current (mA)
   * - tt
     - 0.134
     - 15.757
     - 0.006
   * - slow_cold
     - 0.174
     - 13.251
     - 0.000
   * - slow_hot
     - 0.162
     - 14.637
     - 0.750
   * - fast_cold
     - 0.107
     - 16.917
     - 0.000
   * - fast_hot_low
     - 0.125
     - 18.910
     - 18.910, within 5% from 2.00 us
   * - tt_passives_wcs
     - 0.138
     - 14.851
     - 0.000
   * - tt_passives_bcs
     - 0.128
     - 16.734
     - 0.004

A run takes 25 to 35 s of CPU at a corner. No HBT stalled, although the driver and output HBTs keep
their thermal nodes and sit at or near zero current for the whole run in the copy.

Without ``xmsu`` the reference does not stay at zero for ever, because leakage starts it. The
Vbe-over-R share (``xq3``, ``xq4``) conducts on the leakage of ``xm3`` alone and pulls about 0.75 mA of
output-stage current at slow_hot from 1.2 us on (1.34 mA at tt from about 20 us on). The core itself
starts once the leakage of ``xm1`` has charged ``vb`` far enough: at slow_hot after 4 to 6 us, at
fast_hot_low after about 2 us, and at tt not within 60 us (``vb`` at 0.30 V). So the row fails the
copy at every corner of CI, but at fast_hot_low, a crossing that CI does not run, only by 4.5 ns. We found this
by hand with ngspice on the run decks of the bench, lengthened to 20 us at slow_hot and 60 us at tt
with the reference's nodes saved.

The zero state is held by the circuit and not by the solver. On the same decks a gmin of 1e-15 instead
of the default leaves the copy at tt at 0.006 mA, and steps of at most 0.5 ns instead of 2 ns give
0.133 us for the intact circuit at tt and 0.750 mA for the copy at slow_hot.
