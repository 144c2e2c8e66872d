Design review
=============

The plan of the amplifier was reviewed before design work by reading and hand calculation only, and
two more sets of cases were found later the same way. This page keeps each finding with its failing
case, its severity, what was done, and the test or run that covers it. Where a row of the first two
reviews names no run, its figures are from the schematic ``signoff run`` of commit 9d53d43 made by
``.ci/run`` (make targets on commit a66a828). Those describe the circuits of that time. The third
review gives the figures of the present design, with the drawn core simulated from its extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR1
     - The kit draws an independent 10% area error for every npn13G2 instance, so a plain 2-unit
       replica against 16 units is 7.5% off at one sigma and a 20-sample run cannot hold ±8%.
     - Blocks ``iq_calibrated_mismatch``
     - Matched devices are repeated Nx = 1 instances. Each common-emitter unit of the output stage and
       replica has its own rppd ballast. The plan's 100 mV ballast left the ratio at 2.8% sigma in
       simulation, so the ballast was raised to 200 mV (200 Ohm at 1 mA) and the common-base bias to
       1.8 V to keep the headroom.
     - ``make mismatch-core`` runs the ``core`` bench of the drawn core's own configuration, 20
       samples of the extracted ``pa_core`` alone at tt: 2.14% sigma and +6.03% worst (commit
       514a339). The draws follow the order of the devices in the extracted netlist, and 100 samples
       give 1.71% sigma, so the 20-sample figure sits a little over the plan's 2%. The ``calib``
       bench with 20 samples of the whole circuit gives ``iq_error_pct`` of -1.78% to +4.98% (CI run of commit f025399).
   * - DR2
     - With the strobe on the edge that also loads the next trial code, every decision is about the
       previous code, and the MSB is judged before the replica is powered.
     - Blocks ``iq_calibrated``
     - ``cal_en`` rises at E1 and the code is held a whole cycle. The comparator is strobed on falling
       edges from E2.5 and each decision is taken at the next rising edge, E3 to E7. DONE rises at E7.
     - ``make logic-tb`` checks every target code, the DONE edge and no unknown output (0 failures).
       ``calib`` prints the code after each decision and ``cal_cycles`` (7 at every corner and in every
       sample). ``make calib-20mhz`` at tt, on the circuits of commit 9d53d43, gives the same decisions
       (24, 20, 18, 17, 17), 7 cycles and an error of +0.67%.
   * - DR3
     - Rs (200 Ohm) and Rref (4 kOhm) drive the latch directly, so kickback leaves tens of mV on the
       reference side at the decision and pulls Iq high.
     - Blocks ``iq_calibrated``
     - Preamplifier with a gain of 5.8 to 8 ahead of the StrongARM latch. The Rs side gets a series
       3.8 kOhm, so both inputs see about 4 kOhm, and both get 0.3 pF. Inverters between the latch
       and the SR latch keep the held state from loading the latch outputs unequally.
     - ``make comparator`` drives the comparator through the real ``sense_res`` with a ramped replica
       current. Threshold 0.30 mV (10 MHz) and 0.04 mV (20 MHz) at tt, 0.07 and -0.16 mV at
       slow_cold, 0.08 and -0.22 mV at slow_hot, 0.21 and 0.19 mV at fast_cold, against 2 mV.
   * - DR4
     - Added midpoint capacitance lowers the midpoint pole into the band and can make the real part
       at the bypass port more negative.
     - Blocks ``gain``, ``base_re_output``
     - No midpoint or base-emitter capacitance is added. R1 and C1 were set from the simulated
       impedance at the bypass port over the lead sweep. With the plan's 0.5 to 1 pF, the base
       circuit resonated with the lead near 17 GHz and the output went negative near 55 GHz (K down
       to -8 at tt). C1 is 0.15 pF in the output stage and 0.2 pF in the driver, each with R1
       of 60 Ohm (M6), and a damping resistor across the interstage feed (100 Ohm then, 260 Ohm in the refitted match). With the refitted
       matches and the extracted core, a 1 pF C1 left K at 1.514, so the planted fault
       ``core_bypass_1pf`` was a listed miss, until the common-base track's inductance entered
       ``sparam`` (DR14 in the review of the wiring plan): K 1.236 with it, caught.
     - ``sparam`` at every corner, bond and lead: ``rez_output_ohm`` at least 56.4, ``rez_driver_ohm``
       at least 20.7, ``k_min`` at least 2.45, gain 23.4 to 39.0 dB. ``vcb_peak`` in ``pcomp`` at most
       1.82 V (fast_cold).
   * - DR5
     - A 4 mA class-A driver compresses with the output stage, so the cascade P1dB and PAE fall short.
     - Blocks ``op1db``, ``pae``
     - The cascade gain is high enough that the driver delivers well under 0 dBm at the cascade P1dB.
     - ``make driver-sweep`` sweeps ``match_in``, ``pa_driver`` and ``match_inter`` into a stand-in of
       the output-stage input (failure note 'Driver backoff at the cascade's P1dB'). On the present
       circuits (commit a748edf) the driver's own output P1dB lies 7.03 dB above what it delivers at
       the cascade's P1dB at slow_hot and 8.35 dB at tt, over the 6 dB budget. Before the matches
       were refitted it was 3.15 and 4.77 dB (commit 9a6fd98). fast_cold is not swept, because the
       output-stage input has a negative real part there, which no passive stand-in can present.
   * - DR6
     - At slow_hot with Iq 8% high, PAE falls just under 8%.
     - Blocks ``pae`` at slow_hot
     - The replica, preamplifier and comparator are off after calibration. The DC power at P1dB stays
       within 0.2% of its small-signal value at tt (54.0 against 54.1 mW).
     - ``pcomp`` prints ``pae_pct`` and ``pdc_p1db_mw`` at every corner: 11.9% at tt, 7.77% at slow_hot,
       which is on the open list. ``make pae-code-high`` at slow_hot on the circuits of commit 9d53d43 (code 22 for 21, 16.6 mA) gives
       7.82% at 6.15 dBm, so a high trim does not cost PAE here.
   * - DR7
     - Q = 15 inductors resonating high-Q stage inputs lose 2 to 4 dB each.
     - Degrades margin
     - Base resistors in every common-emitter unit (600 Ohm in the driver, 120 Ohm in the output
       stage) lower the input Q, so the networks stay short.
     - ``sparam`` prints each network's least loss with both ends matched: 0.02, 1.03 and 0.58 dB at tt.
       ``make tables`` gives the device tables.
   * - DR8
     - The CPU budget left out the faults and the drawn core.
     - Degrades margin
     - ``calib`` is short (reset released at 2.2 us, the code held 1 us after DONE) and ``pcomp`` uses
       2 ns steps.
     - ``.ci/run`` prints its wall time.
   * - DR9
     - Opening the replica base feed shifts the held bias by 1 to 2%.
     - Degrades margin
     - The follower carries about 200 uA at slow_hot, over 20 times the replica base current.
     - ``make bias-chain`` prints the shift when REP_EN falls: 0.007 to 0.035% over the four corners. ``calib`` takes Iq after
       DONE with the replica off.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R2.1
     - Reset release at 2.2 us and a run that ends a few cycles after DONE judge currents that have
       not settled.
     - Blocks ``bias_startup``, ``iq_calibrated``
     - Fixed differently. An operating point cannot hold the reset code, because the logic under
       co-simulation only takes its reset at the first clock edge. So ``calib`` holds the code 1 us
       after DONE, takes both currents from the transient and prints how far each moved over the
       last 0.5 us (``iq_reset_drift_pct``, ``iq_drift_pct``). ``startup_us`` is judged against the
       current just before release.
     - ``calib`` at every corner. Both drifts read 0.000% at tt.
   * - R2.2
     - The bypassed ballast gives the common-emitter bases a negative real part, and no row looks for
       an unstable internal mode between the stages.
     - Blocks ``rollett_k``
     - The ballast bypass is 2 pF a unit and every common-emitter unit has a series base resistor.
       The interstage feed is damped by 260 Ohm. ``sparam`` injects an AC current at the output-stage
       base and reads the current back into ``match_inter`` through its series inductor, which splits
       the node into its two sides without a break in the netlist. The project's own row
       ``nyquist_output_base`` fails where the loop reactance (or the node susceptance) rises through
       zero with a negative loop resistance.
     - ``nyquist_output_base`` at every corner, bond and lead (see the third review for the final
       figures). A copy with the damping resistor removed and the base resistors shorted printed
       -8.45 Ohm at 18.16 GHz (tt, 0.35 nH, 50 pH, failure note 'Gain peak and K dip below the band').
   * - R2.3
     - A fast supply ramp can start a reference whose start-up circuit is dead, so no row shows that
       it starts without the current that the ramp injects.
     - Blocks ``bias_startup``
     - Fixed. The project's own row ``bias_startup_zero`` runs the ``startup_zero`` bench at every
       corner. It starts from an all-zero state with ``uic`` and the supplies at full value behind
       their bond wires from t = 0, and times the output-stage current at the reset code to within 5%
       of its settled value, at most 2 us. The planted fault ``ptat_no_startup`` removes the start-up
       device ``xmsu`` in a copy and must fail that row. ``bias_startup_slow`` stays as the slow-ramp
       row (failure note 'Solver stall in the slow start-up bench'). The start-up circuit senses the
       core current with a copy of its mirror, so no HBT sits in saturation (failure note 'Settling of
       the power sweep').
     - ``signoff sim signoff/alpine_beacon.toml startup_zero`` on commit 48690c3, schematic with the
       extracted core: 0.107 to 0.174 us at the four corners. The copy without ``xmsu`` reads 4 us at
       every corner, since its current stays under 0.84 mA after the first 0.1 us (failure note
       'Start-up runs of the reference', section 'Start from the zero state').
   * - R2.4
     - A half-LSB current added to the replica current doubles the truncation offset instead of
       centring it.
     - Degrades ``iq_calibrated_mismatch``
     - Fixed. ``cal_dac`` sources the half-LSB current from VCC into the replica collector node while
       ``cal_en`` is high, so the drop across Rs falls and the replica looks half an LSB smaller.
     - ``make bias-chain``: 30.8 uA at tt (0.6 LSB of replica current), 0 when ``cal_en`` is low.

Third review
------------

The third review read the netlists, the records of the first whole sign-off run and the datasheet
curves of the schematic design, before the output core was drawn. Its cases, and the case found while
refining the stability sweep, are below. Figures marked CI are from the ``signoff run`` of commit f025399 made by ``.ci/run`` on a clean
clone, with the drawn core simulated from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R3.1
     - The small-signal gain peaked at 18 to 20 GHz, 6 to 10 dB above its value at 24.125 GHz, so the
       in-band gain sat on the upper skirt and spread from 23.4 to 39.0 dB over the corners.
     - Degrades ``gain_drift``, stability
     - ``match_in``, ``match_inter`` and ``match_out`` were refitted together (failure note 'Gain
       peak and K dip below the band'). The interstage inductor resonates the 16-unit input near
       24 GHz (485 pH in place of 78 pH) and its feed is damped by 260 Ohm.
     - ``sparam`` prints ``gain_peak_ghz`` and ``gain_peak_excess_db``, held by the project's own
       rows ``gain_peak_frequency`` (22 to 26.5 GHz) and ``gain_peak_excess`` (at most 2 dB) at every
       corner, bond and lead. CI run of commit f025399: the peak lies between 22.68 and 24.79 GHz and at most 0.76 dB above S21 at 24.125 GHz, and the gain runs from 28.9 to 41.7 dB.
   * - R3.2
     - slow_hot had no margin: 6.03 dBm against 6 for P1dB and 7.76% against 8% for PAE, with the
       gain 0.4 dB down already at -20 dBm available.
     - Blocks ``op1db``, ``pae``
     - At -20 dBm the output cascode runs out of trough headroom. The common-base base follows the
       collector because R1 and C1 cannot hold it, and the common-emitter units' base-collector
       junction goes forward at the trough (failure note 'Early compression at slow_hot'). The
       bias feeds hold. The refitted matches alone raised the small-signal gain at slow_hot from 24
       to 30 dB and moved P1dB up by 0.7 dB. A stiffer bias feed and a lower load were tried and
       gave nothing.
     - Settled ``pcomp`` at slow_hot: 6.65 dBm and 9.19% on the schematic with the estimated wire
       loads (commit 2adab41). With the extracted core and the final sweep (``signoff sim signoff/alpine_beacon.toml pcomp`` at the four corners on commit f54c481): 7.27 dBm and 10.27% at slow_hot, at least 7.27 dBm and 10.27% at every corner.
   * - R3.3
     - The power sweep did not settle: 2 ns and 10 ns steps gave 6.09 and 5.81 dBm at slow_hot.
     - Blocks ``op1db`` at slow_hot
     - Most of the drift was the start-up transistor of ``ptat_ref``, an npn13G2 held in
       saturation, which ngspice lets creep in a transient with ps steps (about 6.5 mV on VBP in
       20 ns at slow_hot). The start-up now senses the core current with a copy of the mirror, so no
       HBT sits in saturation, and the reference holds to 1e-12 V over 20 ns at tt, slow_hot and
       fast_cold (failure note 'Settling of the power sweep'). ``pcomp`` holds its first level for
       48 ns, places 14 levels from the corner's small-signal gain, and fails when the DC power moves
       more than 0.2% over the steps at least 15 dB below the input 1 dB point.
     - ``make pcomp-dwell`` at slow_hot on commit 54435be (a 48 ns hold then): 7.269 dBm and 10.28%
       with 2 ns steps, 7.327 dBm and 10.44% with 10 ns steps (the DC power at P1dB 51.82 against
       51.65 mW). P1dB is within 0.1 dB, but PAE moved 0.17 points. A 4-dwell hold gave 7.266 dBm
       and 10.27% at slow_hot against 7.269 dBm and 10.28% with the 48 ns hold (a run with ``--at
       hold=4`` on commit 0659ddc, and commit f54c481). The sweep now steps every 4 ns behind an 8 ns
       hold, with trapezoidal 0.5 ps steps. ``make pcomp-dwell`` on commit ebdb6df: 8.012 dBm and
       12.21% with 4 ns steps, 8.028 dBm and 12.29% with 20 ns steps, so PAE holds within 0.1 point.
   * - R3.4
     - Refining the stability sweep from 20 to 160 points a decade found a narrow dip of K to 0.98 at
       18.4 GHz at fast_cold with a 100 pH lead, which the coarse grid had stepped over.
     - Blocks ``rollett_k``
     - The dip sat at the old gain peak and went with it when the matches were refitted. ``sparam``
       now sweeps 160 points a decade and refines the deepest dip with 241 points.
     - CI run of commit f025399: least K 10.05 (fast_cold, 0.2 nH, 100 pH), ``nyquist_output_base`` at least 25.5 Ohm.
   * - R3.5
     - The drawn core adds capacitance at exactly the nodes that set P1dB. The first floorplan, one
       long array set by the 37 um bypass capacitors, extracted 80, 65 and 105 fF at IN, OUT and
       CBB against the 25, 20 and 15 fF that the schematic had estimated, and its P1dB at slow_hot
       fell to 4.8 dBm with the first matches.
     - Blocks ``op1db``
     - The units sit at a 15 um pitch in two mirrored rows with the bypass capacitors in a field
       above and below, which extracts 38, 30 and 48 fF. Base resistors and R1 are drawn at the
       kit's least rppd length of 0.5 um with the same resistance (failure notes 'Base resistors and
       R1 shorter than the kit allows' and 'DRC of the compact floorplan'). With the wire loads gone
       from the schematic, the core's own P1dB at slow_hot depends on this capacitance: the bare
       schematic core gives 5.63 dBm where the extracted one gives 7.26 dBm (both ``signoff sim``
       runs of the same circuits, the first with ``--schematic``), so rows are judged on the
       extraction only.
     - ``signoff run signoff/pa_core.toml``: DRC clean, LVS match, ratio error within 0.01% at every
       corner, 20 samples at tt with 2.14% sigma and +6.03% worst. CI: every row of the models
       configuration on the extracted core.
   * - R2.2, DR5, R2.3
     - Open cases of the earlier reviews.
     - As above
     - The Nyquist test, the driver-only sweep and the start-up stall are in their rows above.
     - See R2.2, DR5 and R2.3.

Found while building the model
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - M1
     - The transistors' power sweeps take steps of at most 2 ps, about 20 a period, and the Gear
       method loses 0.31 to 0.35 dB of the output stage's gain there against its small-signal
       value, so the transient reads P1dB, PAE and Psat low and the model, built on S-parameters,
       reads high against it.
     - Biases ``op1db``, ``pae``, ``psat``, ``model_p1db``
     - Fixed. ``pcomp`` and ``model_sweeps`` set trapezoidal integration with steps of at most 0.5 ps.
       The Gear sweep had read P1dB and PAE high, not low (failure note 'Gain lost to the transient's
       step size').
     - CI run of commit f025399: the output stage's sweep 0.31 to 0.35 dB under its two-port. Row
       ``pcomp_gain_agreement`` (at most 0.05 dB either way): -0.0135 to -0.0224 dB at the four corners,
       ``signoff sim`` of ``pcomp`` on commits 5b8a072 and 151598c.
   * - M2
     - A model fitted to sweeps that have not settled would move with the dwell.
     - Blocks ``model_p1db``
     - The stage sweeps hold their first level for 4 dwells and refuse a record whose supply current
       moves more than 0.2% over the two lowest steps. They now hold it for one dwell, as the sweeps
       at the held code did, since they start settled from their operating point (M3).
     - ``make model-dwell`` on commit f025399, slow_hot: with 2 ns and 4 ns steps the model's output
       P1dB is 7.367 and 7.393 dBm, the transistors' 7.269 and 7.296 dBm, and ``p1db_error_db``
       +0.098 and +0.097 dB.
   * - M3
     - The model bench took about 37 CPU-minutes a corner on a lightly loaded machine and 61 to 63 in
       the CI run of commit 8bd7ce5: its own whole-path sweep of 14 levels, two stage sweeps of 14
       levels behind 4 dwells of hold, and four stage sweeps at the held code.
     - Degrades the CI time aim
     - The path sweep (``model_path.sp``) takes five 1 dB steps about the 1 dB point, read against the
       small-signal gain, with one more dwell on its first level. Each stage sweep takes seven levels
       of its own and holds its first level for one dwell, since it starts settled from its operating
       point. The held-code figures come from the model's laws (M4), and the bench runs one deck at a
       time unless ``MODEL_JOBS`` allows more.
     - ``signoff sim`` of ``model`` at tt on commit 8bd7ce5 and in ``make held-check`` on commit
       abc26c6: 37.4 and 11.0 CPU-minutes for the decks that CI runs (the second on a busier machine),
       12.3 at slow_hot. The model's P1dB at tt 8.372 and 8.373 dBm, the stages' sweep gains -0.011
       and -0.015 dB both times, ``p1db_error_db`` +0.056 and +0.089 dB. At slow_hot the model's P1dB
       is 7.083 dBm against 7.04 dBm in the CI run of commit c5eddfe, ``p1db_error_db`` +0.091 dB.
       The short path sweep gives 8.284 and 6.992 dBm at tt and slow_hot, against 8.316 and 7.048 dBm
       from the 14 levels of ``pcomp.sp`` at the same corner (``signoff sim`` of ``model`` on commit
       8bd7ce5, and of ``pcomp``, whose deck and netlists are that commit's). Its steps read the same output powers as the full
       sweep's to 0.01 dB, and the difference is the small-signal reference: AC instead of the two
       lowest steps.
   * - M4
     - With the held-code figures from laws, a Psat that follows the square of the held output-stage
       current reads the P1dB at 105 C 0.98 dB high and the PAE about 2.5 points high at tt against the
       stage sweeps at the held code, because compression softens at the hot end while the held
       current rises.
     - Falsifies ``pae_hot_held``
     - Each stage keeps the available input power at which it compresses, so its Psat follows its own
       gain at the held temperature, and each feed's DC power follows its supply's quiescent current.
     - ``make held-check`` on commit abc26c6, law against sweep at 105 C: tt 7.91 against 7.90 dBm
       and 10.15 against 10.15%, slow_cold 7.19 against 7.20 dBm and 8.63 against 8.68%, fast_cold
       7.87 against 7.74 dBm and 8.92 against 8.71%, slow_hot (its own temperature and code) 7.08
       against 7.06 dBm and 9.28 against 9.24%. At -40 C the law reads the P1dB 0.02 dB low to 0.25
       dB high (tt 8.77 against 8.51 dBm). On that commit the trim away from tt was taken at the
       corner's own temperature, not at 27 C (failure note 'Trim temperature of the model's held-code
       runs'), and the circuits were those before the chokes, so only the tt rows compare the law at a
       27 C code. ``make held-check`` on the chokes (commit 2e64be6, the four corners run side by side
       with two decks each): at 105 C the law reads the P1dB 0.10 to 0.38 dB low and the PAE 0.25 to
       1.00 point low, so it errs to the safe side where ``pae_hot_held`` bites (sweep 9.02% at the
       slow corners against the law's 8.76%). At -40 C it reads the P1dB 0.28 to 0.55 dB and the PAE
       0.9 to 1.9 points high, where the sweeps give at least 8.26 dBm against the 6 dBm of
       ``op1db_cold_held``. The gains and DC powers of law and sweep agree within 0.01 dB and 0.4%.

Review after the specification
------------------------------

This review read the netlists and the CI records of commit a562238 and ran the path once with its
ground through an inductance, before the rework below. Figures marked CI are from the ``signoff run``
of commit c5eddfe made by ``.ci/run`` on a clean clone (2972 s on 8 cores, exit 0), with the drawn
core simulated from its extracted layout and every other block from its schematic. The runs on commit
a544279 describe the design up to commit 8bd7ce5. The rework for drive margin that followed, with its
new figures, is in the section 'Review of the drive-margin plan'.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR10
     - With 10 pH between the die's ground and the board, shared by the RF returns, the supplies and
       the bypass leads, the path oscillates. K is -0.78 and abs(Delta) 12.8 at fast_cold (0.2 nH,
       100 pH), and -0.58 at tt, since 29 to 42 dB of gain close a loop through the ground.
     - Blocks a real board
     - The top level's VSS is the paddle. Every bench reaches node 0 through ``lgnd`` (10 pH by
       default), with the bypass leads on the die's side of it. The gain now comes from feedback:
       driver feedback to its inner bases (240 Ohm against 80 Ohm of base resistors), 1 kOhm around
       the output stage, and 50 Ohm behind 3 nH at the output pad below the band (failure note
       'Oscillation through the common ground').
     - Every row judged with ``lgnd`` at 10 pH. ``make ground-sweep`` on commit a544279 at each
       corner's bond and lead of least K (0.2 nH, 100 pH), for 0, 5, 10 and 15 pH: K 16.6, 9.2,
       4.03, 2.50 at tt, 15.8, 8.6, 4.01, 2.52 at slow_cold, 21.4, 11.3, 5.61, 3.69 at slow_hot,
       13.7, 7.25, 2.96, 1.77 at fast_cold. abs(Delta) at most 0.53, ``nyquist_output_base`` at
       least 23.6 Ohm, gain 13.7 to 19.4 dB over the sweep. CI: least K 2.96 (fast_cold, 0.2 nH), abs(Delta) at most 0.902, ``nyquist_output_base`` at least 22.6 Ohm, ``base_re_driver`` at least 10.7 Ohm, ``base_re_output`` at least 45.2 Ohm, gain 13.4 to 20.0 dB, S11 at most -8.43 dB over the 36 points.
   * - DR10a
     - The output stage's input resistance at 24.125 GHz was -2.0 Ohm at fast_cold (0.2 nH, 100 pH),
       so that stage was regenerative and its gain rose most at the fast corner.
     - Degrades stability margin
     - The 1 kOhm output feedback gives that input a positive real part at every corner. It is safe
       as long as the input stays positive with margin where the interstage resonates, because the
       interstage's own loss then cannot be outweighed. ``sparam`` keeps printing
       ``core_input_re_ohm``.
     - ``make ground-sweep`` on commit a544279: 5.7 to 17.5 Ohm over every corner and ground value.
       CI: 6.0 to 17.1 Ohm over the 36 points.
   * - DR13
     - With the 27 C code held the output-stage current rises 13% from -40 to 105 C while gm per unit
       current falls as 1/T, so the model's gain drifted 2.23 dB at tt, over the 2 dB of the stretch
       row. A current proportional to T would cost P1dB cold and PAE hot.
     - Degrades ``gain_drift``
     - First attempt, feedback: the gain now rests on resistor ratios in both stages. No bias slope
       was added. The model bench also prints P1dB at -40 C and PAE at 105 C with the 27 C code held,
       held by the project's rows ``op1db_cold_held`` (6 dBm) and ``pae_hot_held`` (8%).
     - AC runs of the ``sparam`` fixture at tt with code 17 held, outside the repository, on the
       feedback path with a 17 fF roll-off: 19.50, 18.58 and 17.54 dB at -40, 27 and 105 C. CI:
       the model bench gives 0.95 dB at tt, so the stretch row is met (1.34 dB at slow_cold, 1.23
       dB at slow_hot, 0.76 dB at fast_cold). With the 27 C code held, P1dB at -40 C is at least
       8.17 dBm and PAE at 105 C at least 8.68% over the four corners.
   * - D1
     - rppd needs 0.5 um of width and body length and one MIM at most 5625 um2 (the kit's Rppd.a,
       Rppd.e and MIM.g). R1 of the driver and the three supply dampers were 0.1 um long, and the
       2.5 V decoupling banks were 82 um squares.
     - Blocks drawing
     - Each resistor is drawn wider at 0.5 um with its value kept (24 Ohm, 4.8 Ohm), and each bank is
       two 58 um squares.
     - ``tests/test_drawable.py`` reads every file under ``spice/`` and refuses its own case of four
       undrawable devices.
   * - D2
     - The power sweep's 2 ps Gear step lost 0.31 to 0.35 dB of the output stage's gain, and PAE
       moved 0.17 points with five times the dwell.
     - Biases ``op1db``, ``pae``, ``model_p1db``
     - Trapezoidal integration with steps of at most 0.5 ps, 4 ns dwells behind an 8 ns hold (rows
       M1 and R3.3). The project's row ``pcomp_gain_agreement`` holds the lowest step within 0.05 dB
       of the ``ac`` gain.
     - ``make pcomp-dwell`` at slow_hot, 4 against 20 ns of dwell, on commit ebdb6df: 8.012 and
       8.028 dBm, 12.21 and 12.29%; on commit 62c588a (the present circuits): 7.048 and 7.059 dBm,
       9.290 and 9.347%, Psat 9.118 and 9.015 dBm. CI: ``pcomp_gain_agreement`` -0.009 to -0.019
       dB at the four corners.
   * - D3
     - Trading the gain by interstage loss (60 Ohm across the feed) met K but left the driver short of
       current: about 6 mA of swing for 7 dBm out, and P1dB near 1.3 dBm at slow_hot.
     - Blocks ``op1db``, ``pae``
     - Gain set by feedback at the driver's inner bases, damping raised to 600 Ohm. The driver swings
       about 2 mA at 7 dBm out, as before the rework.
     - A ``pcomp`` run at slow_hot of that trial outside the repository. CI: P1dB 7.05 to 8.68 dBm, PAE 9.29 to 13.8%, the driver's own 1 dB point 2.9 to 4.2 dB above the cascade's.
   * - D4
     - With 17 fF across the driver's feedback resistor the interstage, seen from the output-stage
       base, turned negative from 24 to 28 GHz at fast_cold, and ``nyquist_output_base`` read -145 Ohm
       at 26.0 GHz (0.2 nH, 100 pH) while K stayed at 2.60.
     - Blocks ``nyquist_output_base``
     - 25 fF (failure note 'Negative resistance behind the output-stage base').
     - ``make ground-sweep``: at least 23.6 Ohm. CI: see DR10.
   * - D5
     - The flat response of the feedback path peaks below 22 GHz at the slow corners with long bond
       wires, up to about 3 dB above the band.
     - Misses the project's rows ``gain_peak_frequency`` and ``gain_peak_excess``
     - Five attempts recorded in the failure note 'Gain peak below the band with feedback'. Both rows
       stay on the open list with their figures.
     - CI: the highest gain lies at 19.1 to 23.7 GHz, 27 of the 36 points under 22 GHz, and up to 3.41 dB above the gain at 24.125 GHz (slow_cold, 0.5 nH), 9 points over 2 dB.
   * - D6
     - ``make mismatch-corners`` on commit d9f5e67, with the ground plan in place and the earlier RF
       path, lost 5 of the 20 samples at fast_cold and the corner run itself to 'timestep too small'
       (at 0.18 us and at 2.28 us, just after the reset release), while that path was unstable on
       its ground.
     - Blocks ``iq_calibrated`` at fast_cold
     - The path is stable on its ground now, see DR10.
     - ``make mismatch-corners`` on commit 62c588a, 20 fixed-seed samples at each corner: slow_cold
       20 of 20, -2.62 to +4.08%, slow_hot 20 of 20, -2.51 to +4.15%, fast_cold 20 of 20, -2.48 to
       +4.26%, 7 cycles in every sample. Each corner's own run gives +1.48, +0.48 and +0.34%.
   * - D7
     - In the CI run of commit 5bd7025 the model bench stopped at tt and fast_cold: the driver's
       sweep, now held linear by its feedback, compressed only 0.93 and 0.88 dB at its top level
       (12 dB over the level of 8 dBm out), so no 1 dB point could be fitted. Once it took a higher
       level, its sweep read 0.69 to 1.05 dB under its two-port (CI run of commit 62c588a).
     - Blocks ``model_p1db``, misses ``model_driver_sweep_gain``
     - The stage sweeps take one more level, 16 dB over it (the held sweeps too). Each stage is now
       swept in a transient of its own with the other stage's generator at 0 V, since the output
       stage's drive reached the driver's output, most likely through the common ground lead (failure
       note 'Stage sweeps of the model with a shared ground lead').
     - CI, on the split sweeps: the driver's sweep within -0.011 to -0.012 dB of its two-port, the
       output stage's within -0.008 to -0.033 dB, the model's P1dB -0.11 to +0.27 dB from the
       transistors'. ``signoff sim signoff/alpine_beacon.toml model`` at the four corners gave the
       same figures, its block runs taking 36.6 CPU-minutes at tt against 30.2 before.
   * - R2.3
     - See the second review.
     - Blocks ``bias_startup``
     - The ``startup_zero`` bench starts from every node at zero with static supplies.
     - See R2.3.

Crossings of the ranges
-----------------------

Each bench was run once outside CI at three crossings that the corners do not cover (``make
crossings`` on commit 62c588a, with the drawn core simulated from its extraction and 10 pH of common
ground): fast and hot at low supply (ff, bcs, 2.375 V, 105 C), typical transistors with the slow
passives and fast bipolars (res and cap wcs, hbt bcs), and the reverse (res and cap bcs, hbt wcs). No
sample was drawn. The make target ends in error since ``signoff sim`` returns 1 on a missed row: the
rows on the gain peak, and ``psat``, which the specification sets at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Worst over the three crossings
   * - gain, s11, rollett_k, rollett_delta
     - 14.5 dB (fast passives and slow bipolars, 0.2 nH), -9.74 dB, 2.76, 0.893
   * - base_re_driver, base_re_output, nyquist_output_base
     - 10.7 Ohm, 43.1 Ohm, 24.4 Ohm
   * - gain_peak_frequency, gain_peak_excess
     - 19.16 to 24.28 GHz (12 of the 27 points under 22 GHz), up to 3.32 dB (6 points over 2 dB),
       both worst with slow passives and 0.5 nH, as at the slow corners
   * - op1db, pae, vcb_peak
     - 6.93 dBm and 9.23% (both at fast and hot, low supply), 1.85 V
   * - psat
     - 9.32 dBm with fast passives and slow bipolars, 9.70 dBm at fast and hot with low supply, 11.6
       dBm with slow passives (the stretch row asks 10 dBm at tt)
   * - pcomp_gain_agreement
     - -0.010 to -0.016 dB
   * - iq_calibrated, cal_cycles
     - +1.99%, 7
   * - bias_startup, supply_power, transmit
     - 0.114 us, 55.5 mW, 15.4 dB
   * - bias_startup_slow
     - 0 us at every crossing: the 1 ms ramp now finishes at all three, the crossing of fast passives
       and slow bipolars included, where it had stalled in the solver on the circuits of commit 54435be
       (failure note 'Solver stall in the slow start-up bench').

Review of the drive-margin plan
-------------------------------

The path of commit 8bd7ce5 met every binding row on 10 pH of common ground, but a review of that
commit found its large-signal margin thin at the hot, low-supply end and its CI run at 4024 s on 8
cores. The findings on the plan for the rework are DR16 to DR19. Figures marked CI are from
the ``signoff run`` of commit d10a2d9 made by ``.ci/run`` on a clean clone (exit 0 in 2397 s on 8
cores, spec stage 1257 s, faults 1066 s), and for the CI time from those of commits 8f23556 (exit 0 in
1319 s, spec stage 784 s, faults 451 s), 19f6656 (exit 0 in 1529 s, the same work) and 12f8e18
(exit 0 in 1126 s, spec stage 678 s, faults 370 s). The drawn core is simulated
from its extracted layout (capacitance only) and every other block from its schematic in every run
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - H1
     - ``pcomp`` with slow HBTs and MOS and fast resistors and capacitors (process ss, hbt wcs, res
       and cap bcs) at 2.375 V and 105 C gave P1dB 6.34 dBm, PAE 7.76% and Psat 8.48 dBm. The
       crossings then recorded put the passives against the HBTs only at typical process, supply
       and temperature.
     - Blocks ``pae`` at a crossing the ranges allow
     - The output match's series capacitor, whose 10% corner moved the collector load from about 127
       to 205 Ohm, is 64 fF with a 276 pH feed, and the common-base bias sits at 0.86 of VCC instead
       of 0.85 (failure note 'Output load across the capacitor corners'). ``make crossings`` runs
       both hot, low-supply crossings with the HBTs and passives apart, and the project's rows
       ``op1db_crossing`` and ``pae_crossing`` hold the failing one in CI through the bench
       ``pcomp_crossing``, which runs ``pcomp`` with slow_hot's resistors and capacitors moved to
       their fast corner.
     - ``signoff sim`` of ``pcomp_crossing`` on commit ae39787: 7.26 dBm, 9.57%, Psat 10.25 dBm.
       CI: 7.26 dBm and 9.57%.
   * - H2
     - In ``pcomp`` at slow_hot the output-stage current fell from 16.08 mA in the linear steps to
       14.64 mA two steps past P1dB and 12.38 mA at the top level, and at the crossing of H1 from 16.14
       to 11.63 mA. The base was fed through 1 kOhm with about 4.6 pF on it at low frequency, which
       also set the 3 to 4 ns of settling behind the 4 ns steps.
     - Degrades ``op1db``, ``pae``, ``psat`` margin
     - Both stages take their bias from the mirror's follower through chokes of the Q 15 model, 1 nH
       into the output-stage bases and 2 nH into the driver's input, and the replica through its
       enable switch from the same follower (DR16, DR18, failure note 'Output-stage current falling
       under drive').
     - ``signoff sim`` of ``pcomp`` on commit ae39787 (2 ns steps): at slow_hot 16.29 mA in the linear
       steps, 16.80 mA at the step past P1dB and 18.19 mA at the top level, at the crossing 16.11, 16.64
       and 17.97 mA, so the current now rises under drive as in class AB. P1dB and PAE at every
       corner and both crossings in the crossings table below. CI: P1dB 7.11 to 9.04 dBm and PAE 9.23
       to 13.9% over the four corners, worst at slow_hot.
   * - H3
     - ``gain_drift_db`` was the largest change of the model's gain from its value at 27 C, 0.95 dB
       at tt, while the model's own gains with the 27 C code held span 1.78 dB over -40 to 105 C.
     - Understates ``gain_drift``
     - ``gain_drift_db`` is now the range (largest less smallest) of the model's gain from -40 to 105
       C with the 27 C code held, and the largest change from 27 C is printed beside it as
       ``gain_change_from_27c_db``.
     - CI: 2.05 dB at tt (19.75 to 17.71 dB), so the stretch row is now missed and listed, with the
       largest change from 27 C at 1.08 dB. 2.44 dB at the slow corners, 1.76 dB at fast_cold.
   * - H4
     - No planted fault moved a figure of the model. ``sense_rs_wide`` and the former
       ``bias_feed_swapped`` are calibrated out at each corner, and the model's trim residual does
       not see them.
     - Misses a requirement of the planted faults
     - The fault ``ptat_share_long`` draws xr1 of ``ptat_ref`` 30.5 um long instead of 20.5 um, so the
       PTAT share falls to two thirds of the Vbe/R share and the held-code current rises less over
       temperature. The ``held`` bench (a trim at 27 C, then operating points at -40 and 105 C with
       the code held, about 12 CPU-seconds a corner) catches it through the project's row
       ``iq_held_rise`` (7 to 20%).
     - ``signoff sim`` of ``held`` on commit ee64349: 10.6 to 14.7% clean, 2.65% at slow_cold and
       6.49% at fast_cold on a patched copy. ``make model-drift`` at tt on commit 2e64be6: the clean
       deck gave the CI run's gains, and in the patched copy the operating point at -25 C failed, so
       the make target stopped there. The model's own gain code on the patched copy's other six
       temperatures gives a range of 2.20 dB (19.79 to 17.59 dB) against 2.05 dB clean, and a largest
       change from 27 C of 1.17 against 1.08 dB.
       CI: the fault is caught.
   * - H5
     - CI took 4024 s on 8 cores (481 CPU-minutes): spec stage 3313 s, faults 616 s. The model bench
       took 61 to 63 CPU-minutes a corner and ``pcomp`` about 18, and up to about 28 ngspice
       processes ran at once.
     - Degrades the CI time aim
     - See DR19.
     - CI: exit 0 in 1126 s on 8 cores on commit 12f8e18, spec stage 678 s, faults 370 s (1319 s on
       commit 8f23556, 1529 s on commit 19f6656, 2397 s on commit d10a2d9).
   * - DR16
     - A resistive base feed that settles 4.6 pF in 1 ns (about 217 Ohm) would take 3 to 4 dB of the
       13.4 dB of gain at slow_hot, where the base is 240 to 350 Ohm in parallel form.
     - Blocks ``gain`` at slow_hot
     - Isolation by reactance: the 1 nH choke is 150 Ohm at 24 GHz with a loss resistance of 2.3
       kOhm, so the gain rose. The choke's resonance with the base capacitance is damped by the
       interstage loss network and the output feedback, and is checked by K and the loop row at
       every corner, bond and lead. The follower that drives both chokes has its own project row,
       ``base_re_follower``, on the real part into its base.
     - ``signoff sim`` of ``sparam`` at the 36 points on commit ae39787: gain 14.14 to 21.64 dB, K at
       least 2.28, abs(Delta) at most 0.92, ``nyquist_output_base`` at least 23.0 Ohm, S11 at most
       -8.11 dB, follower base at least 0.51 Ohm. The current settles within one 2 ns step (H2,
       DR19). CI: the same figures at every point.
   * - DR17
     - Releasing reset at 0.2 us would come before the current has settled at the slow corners, and
       the post script's fixed 2.2 us release would then read the wrong windows.
     - Blocks ``bias_startup``, falsifies ``iq_precal``
     - ``calib`` releases reset at 1 us and ends at 2.7 us instead of 3.9 us. The deck drives a node
       ``RELEASE`` at the release time and records it, and the post script places its windows by
       it, refusing a missing, moving or garbled value, a reset edge away from it and a clock edge
       within an eighth of a period of it. ``whole`` releases at 1 us too.
     - ``signoff sim`` of ``calib`` at the four corners on commit 4c05539 (the earlier circuit):
       every figure as with the 2.2 us release, ``startup_us`` at slow_cold 0.1252 against 0.1250 us,
       and the reset current settled before release (``iq_reset_drift_pct`` 0.0000 at every corner).
       The run is only 4 to 8% cheaper, because the reset stretch held about 830 of its 8700 to 9100
       time points. CI, on the chokes: final codes 15, 22, 18 and 12, errors -0.07 to +1.80%,
       ``bias_startup`` at most 0.115 us, 20 samples at tt -3.26 to +3.28%, 7 cycles everywhere.
   * - DR18
     - Two scaled followers would put an unmatched Vbe between the output stage and the replica, 1.08%
       of current for eight units, and take the tt budget of 7.75% to 8.5%.
     - Degrades ``iq_calibrated_mismatch``
     - One follower feeds the reference, both chokes and the replica's switch, so no resistor drop or
       second Vbe lies between the replica and the output stage. ``core.sp`` feeds both bases from
       one node, the output stage through its choke and the replica through the switch, behind
       about the follower's own 130 Ohm.
     - ``signoff run`` of ``signoff/pa_core.toml`` on commit ee64349: SIGNOFF PASS, ratio error
       -0.05% at tt and -0.44% at slow_hot, 20 samples at tt -2.76 to +5.96% (sigma 2.13%). CI: the same ratio
       figures, and ``iq_calibrated_mismatch`` -3.26 to +3.28% over 20 samples of the whole circuit.
   * - DR19
     - The budget of 150 CPU-minutes did not add up: without the overload the run was about 321
       CPU-minutes, and the steps and dwells could not be cut without checks.
     - Degrades the CI time aim
     - ``make test`` runs signoff with one job a core and the model bench with one deck at a time
       (``MODEL_JOBS`` 1), so no more simulators run than cores. ``pcomp`` steps by 2 ns behind one
       dwell of hold, which the chokes allow, and the model's whole-path sweep does too. The model
       bench sweeps the whole path only about its 1 dB point, sweeps each stage at fewer levels, and
       takes its held-code figures from its laws, with ``make held-check`` against transistor sweeps.
       ``calib`` and ``whole`` release reset at 1 us. The operating point, not the sweep, set the cost
       of ``sparam``: each ``ac`` run solved its own, about 1 to 2 s of gmin stepping. Its two-port
       sweeps are now ``sp`` runs with probe ports of 1 GOhm at the follower's base and behind both
       bypass pins, five operating points after the trim in place of nine; the networks-alone losses,
       which no row held, left the deck, since ``sp`` with 9, 10 and 11 ports took 4.5 s, 32 s and over
       2 minutes for three points. The trim search makes its five decisions by ``alter`` and parses the
       deck twice in place of six times (failure note 'The trim search without its resets').
       ``sparam`` takes Sparse with ``noopiter``, and the transients KLU (failure note 'KLU and the
       operating point over temperature'). ``sparam`` keeps the trimmed code on the lines without a
       second parse and reports it from the operating point of its band sweep (``keepopinfo``), ten
       operating points and one parse in place of eleven and two; a trim search by one DC sweep of
       the code was slower (failure note 'The trim search as one DC sweep'). ``calib`` solves at a
       relative tolerance of 1e-3 in place of the project's 1e-4, and the model's stage sweeps start
       with no dwell of hold, since each begins at its linear levels.
     - ``signoff sim`` of ``sparam`` at its 36 points on commit 12f8e18 against the deck before it: every
       printed figure the same, 6.9 against 7.3 CPU-minutes. The deck stops if the operating point
       that it reports has the calibration on, as one of the decisions has: a copy without
       ``keepopinfo`` at fast_cold, which read the last decision's plot, stopped with exit 1 (commit
       7615f59). ``signoff sim`` of ``calib`` at reltol 1e-3
       against 1e-4: at tt with 20 samples and at the other three corners every figure the same but
       ``startup_us`` (0.0996 against 0.0987 us at tt, at most 0.9 ns apart), 9.7 against 17.8
       CPU-minutes at tt. Tried and rejected at 1e-3: ``pcomp`` at slow_hot (PAE 9.330 against
       9.234%, Psat 10.249 against 10.229 dBm, 5% faster) and ``whole`` at tt (gain 18.066 against
       18.383 dB); ``sparam`` and ``startup`` gave the same figures and no time gain that the runs
       could show, and ``startup_zero`` moved its start-up by 0.5 ns for 0.1 CPU-minute. Also
       rejected: two more probe ports of 1 GOhm in ``sparam``, at the output-stage base and at the far
       end of ``match_inter``'s L1, to take the base's two sides from the wide ``sp`` in place of the
       ``ac`` run. The loop margin at slow_hot came out the same (39.386 Ohm), but each ``sp`` point
       then cost 15 ms against 1.4 ms with five ports (0.5 ms with two), and the deck took 19.5 s
       against 13.5 s.
       The model bench with no hold at the four corners: ``model_p1db`` and the held figures within
       0.002 of one dwell of hold, the sweep gains the same. Also tried for it: one driver and one
       output level fewer, which moved ``model_p1db`` by up to 0.09 dB and ``pae_hot_held`` by up to
       0.26 point (8.61 against 8.77% at slow_hot) for 15% of its time, rejected.
       ``make pcomp-dwell`` at slow_hot on commit 2503679, 2 against 10 ns steps: P1dB 7.106 and
       7.147 dBm, PAE 9.234 and 9.327%, Psat 10.229 and 10.234 dBm, ``pcomp_gain_agreement`` -0.018 dB
       in both. CI: exit 0 in 1126 s on commit 12f8e18, spec stage 678 s, faults 370 s, every row's
       worst figure as in the run of commit 19f6656 to the fourth decimal apart from ``bias_startup``
       (0.1157 against 0.1154 us) and ``model_p1db``, ``op1db_cold_held`` and ``pae_hot_held`` (within
       0.001), and the CPU-minutes of every bench in the table below. On commit 8f23556 CI took 1319 s
       and on 19f6656 1529 s, the same work on a slower machine.

CPU-minutes of each bench of the models configuration in the CI run of commit 12f8e18, by corner,
from the creation of each run's log to its last file (``scripts/bench_minutes.py`` on the run's
folder). With one simulator a core the wall time of a run is its CPU time to within its post
script's seconds. The tt column of ``calib`` holds its 20 mismatch samples. The run ended with exit 0
in 1126 s. The spec stage took 678 s for 72.3 CPU-minutes, against 784 s for 86.5 in the run of
commit 8f23556, whose table held ``calib`` 20.5, ``model`` 27.5 and ``sparam`` 8.6; the four model
benches (5.9 to 6.3 minutes each) still start last. The faults stage (370 s against 451 s) ran six
faults on one core each, from the first file of each fault's folder to its last:
``core_bypass_1pf`` and ``core_bypass_1pf_loop`` 6.2 and 6.1 minutes each for their layout build
and 36 ``sparam`` runs, ``sense_rs_wide`` 1.9, ``ptat_no_startup`` 0.8, ``sar_swapped_decision`` 0.7
with its flow build, and ``ptat_share_long`` 0.5. What sets the time is still the model benches at
the end of the spec stage and the 36 ``sparam`` runs of each bypass fault on one core. The run of
commit 19f6656 had taken 1529 s and that of 8f23556 1319 s for the same work, every bench 10 to 30%
slower in the first, so a run's time moves by that much with the machine. The run of commit 9514356,
which adds the common-base track to ``sparam``, ended with exit 0 in 1022 s (spec stage 633 s for
67.9 CPU-minutes, faults 327 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - All
   * - calib (tt with 20 samples)
     - 10.1
     - 0.4
     - 0.4
     - 0.5
     - 11.3
   * - model
     - 5.9
     - 6.3
     - 6.0
     - 6.3
     - 24.5
   * - sparam (nine bond and lead points a corner)
     - 1.2
     - 1.9
     - 2.3
     - 1.6
     - 7.0
   * - pcomp
     - 3.8
     - 4.0
     - 3.9
     - 4.2
     - 15.9
   * - pcomp_crossing
     -
     -
     - 3.6
     -
     - 3.6
   * - whole
     - 1.5
     - 1.4
     - 1.4
     - 1.5
     - 5.7
   * - startup
     - 0.7
     - 0.6
     - 0.7
     - 0.6
     - 2.7
   * - startup_zero
     - 0.2
     - 0.2
     - 0.2
     - 0.3
     - 1.0
   * - held
     - 0.1
     - 0.2
     - 0.1
     - 0.1
     - 0.6
   * - logic, flow
     - under 0.1
     -
     -
     -
     - under 0.1
   * - All
     -
     -
     -
     -
     - 72.3

Crossings on the drive-margin design
------------------------------------

The two hot, low-supply crossings with the HBTs and passives apart were run on the reworked design
with ``make crossings CROSSING_CORNERS=hot_low_hbt_slow,hot_low_hbt_fast`` on commit 2503679 (sparam
at the nine bond and lead points, pcomp, calib, whole and startup, no sample). ``hot_low_hbt_slow`` is
process ss with hbt wcs and res and cap bcs, ``hot_low_hbt_fast`` process ff with hbt bcs and res and
cap wcs, both at 2.375 V and 105 C. The other three crossings of the table above were not run again
on this design. The make target ends in error because the project's gain-peak rows miss.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - hbt wcs, res and cap bcs
     - hbt bcs, res and cap wcs
   * - op1db, pae, vcb_peak
     - 7.26 dBm, 9.57%, 1.46 V
     - 8.42 dBm, 13.01%, 1.28 V
   * - psat, pcomp_gain_agreement
     - 10.25 dBm, -0.015 dB
     - 12.12 dBm, -0.018 dB
   * - gain, s11, rollett_k, rollett_delta (worst of nine)
     - 14.57 dB, -11.16 dB, at least 2.5, at most 0.92, over both crossings
     -
   * - base_re_driver, base_re_output, nyquist_output_base (worst of 18)
     - 12.0 Ohm, 43.6 Ohm, 28.6 Ohm over both crossings
     -
   * - gain_peak_frequency, gain_peak_excess
     - 18.4 to 22.2 GHz (15 of 18 points under 22 GHz), up to 5.59 dB (9 points over 2 dB) over both
     -
   * - iq_calibrated, cal_cycles, iq_precal
     - +0.68%, 7, +15.6%
     - -0.31%, 7, +2.4%
   * - bias_startup, supply_power, transmit, bias_startup_slow
     - 0.102 us, 52.3 mW, 15.2 dB, 0 us
     - 0.102 us, 50.7 mW, 18.5 dB, 0 us

The ``startup`` bench of that run took steps of at most 0.25 us, and at slow_cold it later stalled in
the solver (failure note 'Solver stall in the slow start-up bench'), so it now steps by 0.1 us. The
crossing with fast passives and slow HBTs is also run in CI, by ``pcomp_crossing`` (row H1).

Review of the wiring plan
-------------------------

The extraction of the drawn core keeps capacitance only, so no bench saw the inductance of its
wiring. Findings DR14 and DR15 are on the plan for it. Figures marked CI are from the ``signoff run``
of commit 9514356 made by ``.ci/run`` on a clean clone (exit 0 in 1022 s on 8 cores), against that of
commit 12f8e18 without the track. The core is simulated from its extracted layout and every other
block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR14
     - About 24 pH of track between the 16 common-base bases and R1 is in series with C1 and its
       swept lead. It lowers the frequency where the bypassed base turns inductive, which raises the
       bound on R1, and ``base_re_output`` did not see it.
     - Degrades margin, can block ``base_re_output``
     - ``layout/pa_core.py`` records every strip that carries RF current, and ``scripts/core_wiring.py``
       gives the common-base track as the tracks of both rows tapped by their eight bases, in
       parallel, plus the Metal4 route to R1, each over the Metal1 of the substrate ties as its return
       (an assumption: that return is not drawn as a plane). It reads 48.2 pH, twice the plan's figure.
       ``sparam`` adds it to the output stage's bypass lead, and the bypass window of
       ``base_re_output`` adds it to the lead, since the pin's probe sits outside both. The power
       sweeps and the model leave it out.
     - CI: ``base_re_output`` at least 43.78 Ohm (45.43 without the track), K at least 2.20 (2.28),
       S11 at most -8.02 dB (-8.11), gain 14.26 to 21.93 dB (14.14 to 21.64), the loop row at least
       22.95 Ohm (23.00), all at fast_cold but the gain. With C1 at 1 pF (``core_bypass_1pf``) the
       drawn route to R1 grows and the track reads 85.6 pH: K 1.236 and the loop -571.6 Ohm at
       fast_cold, 0.2 nH, 100 pH, so ``rollett_k`` now catches that fault.
   * - DR15
     - The riser estimate left out the risers beside it: in-phase neighbours over a plane about 7 um
       down add 0.04 to 0.11 pH/um each.
     - Degrades margin
     - Each strip is a loop over its return (Hammerstad's air microstrip) with the thin-wire mutual
       term of each parallel strip of the same role in the same half over the length that they share
       (``python/alpine_beacon/wiring.py``). TopMetal2 is taken 5.65 um over the Metal5 plane, from
       the kit's interconnect stack. Only the output units' risers count as in-phase neighbours, since
       the replica's base is not driven from the input. On commit 7615f59 the output units' emitters
       read 12.5 to 13.6 pH for the near row of bypass capacitors, 31.9 to 32.3 pH for the middle and
       47.3 to 48.8 pH for the far row, stub included (12.5 to 50.2 pH on commit 9514356, which counted
       the replica's riser as a neighbour too).
     - ``tests/test_inductance.py`` checks the formula on one microstrip and two strips, and
       ``tests/test_wiring.py`` the mutual and tapped-track sums, that a replica riser adds nothing, and
       the strips that the layout records.
       The bench of the core with every estimated inductance, which would show what the unequal
       emitters cost, is not built, and the core is not yet redrawn with equal wiring.


Review of the plan for input margin and drift
---------------------------------------------

Findings DR20 to DR24 are on the plan for input margin, drift, equal wiring and the drawn blocks,
and the rows M1 to M5 were met while building it. The driver now takes its bias from a reference of
its own, 40 uA at 27 C from ``ptat_ref`` (a quarter from the PTAT core, three quarters from its
output diode), through its own follower into its 2 nH choke. Its feedback arm is rsil in place of rppd,
and ``match_in`` has a 0.39 pF DC block and a 55 fF shunt. Figures marked CI are from the ``signoff
run`` of commit 05fe6f6 made by ``.ci/run`` on a clean clone (exit 0 in 1031 s on 8 cores, spec
stage 845 s, faults 86 s). The drawn core is
simulated from its extracted layout (capacitance only) and every other block from its schematic in
every run below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR20
     - A driver bias proportional to T moves the path's gain by only 0.01 to 0.02 dB for each
       percent of current, so it takes the drift with the 27 C code held from 2.08 to about 1.78 dB
       at tt, and cannot buy the 15 pH ground margin.
     - Blocks the 1.5 dB aim of the drift
     - The second lever carries the drift: the driver's feedback arm is rsil (+3100 ppm/K) against
       its rppd input arm (+170 ppm/K), so the driver's closed-loop gain rises with temperature and
       makes up the gm that both stages lose. The bias slope is then sized for the driver's
       compression and PAE, not for the drift. Four attempts, each the path's gain at tt on the
       transistors with code 15 held (the ``held_gain`` deck of ``make held-gain``, before it was
       committed for the first three):

       1. A reference of two PTAT and two diode copies, rppd feedback arm: 19.49, 18.57 and 17.55 dB
          at -40, 27 and 105 C, a range of 1.94 dB.
       2. The same with the rsil arm: 18.25, 18.43 and 18.25 dB, 0.19 dB.
       3. One PTAT and three diode copies (M1): 0.26 dB.
       4. The reference's ballast 10% longer (M1): 18.49, 18.63 and 18.39 dB, 0.25 dB.

       The ground stays rated at 10 pH (DR21).
     - ``make held-gain`` on commit cae01fe: range 0.25 dB at tt, 0.86 dB at the slow corners and
       0.78 dB at fast_cold. ``make held-check`` on the circuit of commit 1648665 (the model's sweep
       decks moved to Sparse during the run, which does not touch the circuits): the laws against
       transistor sweeps at the held code, P1dB -0.13 to +0.31 dB, PAE -0.37 to +0.96 points, DC power
       within 0.3 mW, gain equal. CI: ``gain_drift`` 0.28 dB at tt (model), the stretch row met, and 0.81 and 1.02 dB at the slow
       corners and fast_cold.
   * - DR21
     - The stability rows were judged against the ground only at the point of least K.
     - Degrades margin
     - ``make ground-sweep`` runs ``sparam`` at every corner, bond and lead for each common ground
       inductance, with the common-base track in, and prints each row's own worst point.
     - ``make ground-sweep`` on commit 8cb3de7 (table in the datasheet, section Ground): every row
       met at 0, 5 and 10 pH. At 15 pH K is 1.75 but the loop at the output-stage base reads
       -209.6 Ohm (fast_cold, 0.2 nH, 100 pH), so the rated ground stays 10 pH.
   * - DR22
     - The two bypass faults reran 36 ``sparam`` points each on one core, and the model bench was a
       serial tail of the spec stage.
     - Degrades the CI time aim
     - Both faults aim at rows of one bond and lead a corner, ``rollett_k_short_bond_long_lead`` and
       ``nyquist_short_bond_long_lead`` (0.2 nH, 100 pH), four ``sparam`` runs a fault. signoff shares
       the run at that point with the 36-point rows, so the spec stage runs no extra point. The model
       bench takes up to three decks at once while the signoff run that started it leaves cores
       idle (``MODEL_JOBS=idle``), and one otherwise. signoff starts benches in the order of their
       first rows, and the locked rows come first, so the model bench cannot be started first from
       the project's files.
     - Each bypass fault took 1.04 minutes with its layout build in a ``signoff run --only faults``
       at three jobs on commit 7328773, against about 6. CI: exit 0 in 1031 s, spec stage 845 s, faults 86 s, over the 17 minutes aimed at and on the
       open list. The runs of commits b2d7fc9, 80f3833, 1460420 and 9287c90 took 1044, 1056, 1119 and
       1089 s, their spec stages 825, 825, 881 and 904 s and the same benches 88 to 98 CPU-minutes as the machine's
       speed moved. Later levers, each in one of those runs: the model bench's stage runs first
       (80f3833), then its output sweep, its longest deck, first (1460420), and ``sense_rs_wide`` aimed at
       the project's row ``iq_calibrated_typical`` (tt alone, 9287c90), which took the faults stage from
       146 to 86 s. The power sweeps on Sparse (M2) added about 8 CPU-minutes, and the model benches
       start at about 6 minutes, after ``sparam``, ``pcomp``, ``calib`` and ``whole``, which sets the tail.
       CPU-minutes in the table below.
   * - DR23
     - The 6 dB driver backoff of the old budget is missed, and buying it with current costs PAE.
     - Blocks ``pae_crossing`` if the old gate is kept
     - The gate is the driver's own gain change at the cascade's P1dB, the project's rows
       ``driver_compression`` (every corner) and ``driver_compression_crossing`` (slow HBTs with
       fast passives at 2.375 V and 105 C), at least -0.5 dB.
     - CI: -0.21 to -0.48 dB over the corners (least at fast_cold), -0.33 dB at the crossing. ``make
       crossings`` on commit 2092e0d: -0.27 to -0.45 dB over the seven crossings.
   * - DR24
     - The follower's base node carries 0.6 pF, so its real part cannot exceed about 2.4 Ohm at 60 GHz.
     - The first target could be neither met nor seen
     - The row ``base_re_follower`` stays at a floor of zero.
     - CI: at least 0.51 Ohm (slow_hot, 0.5 nH, 0 pH).
   * - M1
     - With the reference of attempt 1 the driver's gain fell by 0.513 dB at the cascade's P1dB at
       fast_cold (``pcomp``), against the -0.5 dB floor. One PTAT and three diode copies raised the
       driver's current at -40 C by about 4% and gave -0.500 dB.
     - Blocks ``driver_compression``
     - The reference's ballast is 10% longer, 0.73 mA a unit at 27 C (tt) in place of 0.67 mA. The
       driver's compression moves only 0.003 dB for each percent of current there, so the rest of the
       way would cost PAE at slow_hot. An rppd feedback arm compressed more (-0.527 dB).
     - ``signoff sim`` of ``pcomp`` at fast_cold: -0.500 dB with the shorter ballast, -0.476 dB with
       the longer one (the circuit of commit 98bff9e), and -0.527 dB with the shorter ballast and an
       rppd arm. CI: -0.478 dB.
   * - M2
     - ``pcomp``'s trim search lost operating points with KLU: at slow_hot on the new driver bias, and
       at 8 of the 16 codes at the cold crossing of slow HBTs with fast passives. The calibration and
       start-up transients lost their start at -40 C.
     - Blocks ``pcomp`` and ``calib`` rows where it strikes
     - Failure note 'Operating points at -40 C': the power-up transients start with ``uic``, and the
       power sweeps (``pcomp`` and the model's sweeps) solve on Sparse with ``noopiter``, which
       ``make op-scan`` checks at every trim code, corner and crossing.
     - ``make op-scan`` on commit 54dbd8c: 176 of 176 operating points solved. ``make
       mismatch-corners`` with two seeds and ``make crossings`` on commit 2092e0d, below.
   * - M3
     - With C1 at 1 pF the stiffer path keeps K at 1.90 (fast_cold, 0.2 nH, 100 pH), so the K row no
       longer catches that slip.
     - A planted case becomes a listed miss
     - The design is not weakened for it. ``core_bypass_1pf`` stays in as a listed miss on the open
       list, and ``core_bypass_1pf_loop`` catches the same patch (-135.5 Ohm there).
     - ``signoff sim`` of ``sparam`` on a patched copy of commit 1648665 at fast_cold, slow_cold and
       tt. CI: with the patch K 1.73 (tt), ``core_bypass_1pf`` not caught and listed, and
       ``core_bypass_1pf_loop`` caught (-141.5 Ohm at fast_cold).
   * - M4
     - ``startup_zero`` at slow_cold stopped at 1 ns with KLU on a cut of the driver's reference with
       the shorter ballast, and ran through on Sparse.
     - Blocks ``bias_startup_zero`` where it strikes
     - ``startup_zero`` solves on Sparse, about 20 s a corner.
     - ``signoff sim`` of ``startup_zero`` at the four corners on commit 2092e0d: 0.111 to 0.184 us.
   * - M5
     - In the first CI run of this design (commit 60b6c5a) ``ptat_share_long`` and ``ptat_no_startup``
       were not caught: each was seen at three corners, but a run of the patched copy at fast_cold
       stopped (``held``'s operating point at -40 C, ``startup_zero`` at 1 ns), and a fault with a
       failed run counts as missed.
     - Blocks two planted faults
     - ``held`` solves with ``noopiter``, and ``startup_zero`` takes output steps of 0.5 ns in place of
       1 ns (failure note 'Operating points at -40 C').
     - ``signoff sim`` of both benches at the four corners on the intact circuit and on both patched
       copies of commit 60b6c5a with the change: every run completed, rises 2.66 to 6.49% and start-up
       4 us on the copies. CI: both caught (commits b2d7fc9 to 05fe6f6).
   * - M6
     - R1 24 Ohm against C1 0.6 pF: the driver's base read -36.97 Ohm (tt, 0.2 nH, 100 pH).
     - Blocks ``base_re_driver``
     - R1 60 Ohm, C1 0.2 pF. ``sparam`` lifts R1 off MID.
     - CI: at least 23.1 Ohm. ``sparam`` at the crossings: at least 22.6 Ohm.

CPU-minutes of each bench of the models configuration in the CI run of commit 05fe6f6, by corner
(``scripts/bench_minutes.py`` on the run's folder). The tt column of ``calib`` holds its 20 mismatch
samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - All
   * - calib (tt with 20 samples)
     - 11.3
     - 0.5
     - 0.5
     - 0.6
     - 12.9
   * - model
     - 6.3
     - 7.8
     - 6.3
     - 6.0
     - 26.4
   * - pcomp
     - 5.3
     - 5.6
     - 5.6
     - 5.7
     - 22.2
   * - pcomp_crossing
     -
     -
     - 6.5
     -
     - 6.5
   * - sparam (nine bond and lead points a corner)
     - 2.6
     - 2.5
     - 3.2
     - 2.3
     - 10.6
   * - whole
     - 1.5
     - 1.7
     - 1.9
     - 1.9
     - 7.0
   * - startup
     - 1.0
     - 0.9
     - 1.1
     - 1.0
     - 4.0
   * - startup_zero
     - 0.4
     - 0.4
     - 0.3
     - 0.4
     - 1.4
   * - held
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.5
   * - logic, flow
     - under 0.1
     -
     -
     -
     - under 0.1
   * - All
     -
     -
     -
     -
     - 91.5

Crossings on the driver's own bias
----------------------------------

``make crossings`` on commit 2092e0d ran ``sparam`` at the nine bond and lead points, ``pcomp``,
``calib``, ``whole`` and ``startup`` at the seven crossings of ``benches/crossings.toml``, no sample,
with 10 pH of common ground. The cold pair is new: ``cold_low_hbt_slow`` (ss, hbt wcs, res and cap
bcs) and ``cold_low_hbt_fast`` (ff, hbt bcs, res and cap wcs), both at 2.375 V and -40 C, beside the
hot pair of the same form at 105 C. Every run completed but ``startup`` at ``tt_passives_wcs``, which
stalled on KLU and went through on Sparse (15.527 mA, row M4 and failure note 'Operating points at -40
C'). The make target ends in error since the project's gain-peak rows miss.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - hot, hbt slow
     - hot, hbt fast
     - cold, hbt slow
     - cold, hbt fast
     - fast_hot_low
     - tt, passives wcs / bcs
   * - op1db (dBm), pae (%)
     - 7.38, 9.47
     - 8.43, 12.7
     - 8.50, 12.7
     - 9.06, 15.3
     - 8.06, 11.2
     - 8.93, 13.8 / 8.36, 11.5
   * - driver_compression (dB)
     - -0.33
     - -0.27
     - -0.42
     - -0.34
     - -0.45
     - -0.31 / -0.40
   * - iq_calibrated (%), cycles
     - +0.70, 7
     - -0.30, 7
     - +1.72, 7
     - +0.57, 7
     - +0.39, 7
     - -0.44, 7 / -0.22, 7
   * - transmit (dB)
     - 16.1
     - 19.5
     - 16.0
     - 20.2
     - 20.1
     - 20.1 / 16.5

Over the 63 ``sparam`` points of the seven crossings the gain runs from 15.07 to 20.58 dB, the worst
S11 is -10.32 dB, K at least 1.99 (``hot_low_hbt_fast``, 0.2 nH, 100 pH), abs(Delta) at most 0.912,
the loop at the output-stage base at least 20.5 Ohm and the follower's base at least 0.47 Ohm. K is lowest at the crossing of fast HBTs with slow
passives at 105 C, where the rsil arm is longest and the driver's gain highest.
