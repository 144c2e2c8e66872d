Settling of the power sweep
===========================

The first power sweep started its 2 ns steps straight from the operating point. At slow_hot the
output-stage current fell from 16.30 to 16.00 mA over the first 21 ns while the drive was still
linear, and a copy of the sweep with 10 ns steps gave 0.28 dB less P1dB (schematic).

Most of that drift is not the amplifier. ngspice's npn13G2 in saturation does not hold its operating
point in a transient with small steps: a device fed with 10 uA into a diode-connected twin and pulled up
through 3 MOhm moves its base by -1.06 mV at the first step and stays there (2 ps steps, slow_hot). The
reference's start-up transistor ``xq6`` sits saturated in normal operation, with its collector near
7 mV and its base on the core node ``vb``. With 2 ps steps the reference output ``VBP`` of
``ptat_ref`` alone rises 4.4 mV in 10 ns, with 10 ps steps 0.95 mV and with 20 ps steps 0.5 mV. The
same circuit without its start-up branch does not move at all. In the whole transmit path the DAC
current follows ``VBP``, so with 2 ps steps and no drive the output-stage current at slow_hot falls from
16.29 to 15.84 mA in 80 ns, with a time constant of about 20 ns. These were plain transients of the
``pcomp`` fixture and of ``ptat_ref`` alone at slow_hot on commit 73421de.

Two time constants of the amplifier itself are a few ns. Self-heating of an output unit settles in
about 5 ns, and the output-stage base feed (1 kOhm into the interstage DC block) in about 5 ns. The
driver's feed was 4 kOhm into the 5.4 pF of the input DC block and its shunt, about 22 ns.

The sweep then held its first level for 24 dwells (48 ns) before the measured steps. With 24 ns the
DC power still moved 0.22% over the linear steps at slow_cold (0.10% at fast_cold), and with 34 ns
0.21% at slow_hot. The hold scales with the dwell, because a copy with 10 ns steps behind a fixed
50 ns hold still moved 0.27% over its linear steps at slow_hot, which then span 20 ns. The 14 levels
are placed from the small-signal gain of the corner, three linear steps 16 to 22 dB below the expected
compression and 1 dB steps around it. ``pcomp.py`` stops with an error when the record is shorter than
the sweep, when a step is not at its level, or when the DC power moves more than 0.2% over the steps
at least 15 dB below the input 1 dB point. ``make pcomp-dwell`` runs the sweep at slow_hot with 2 and
10 ns steps and prints both sets of figures.

With the 48 ns hold, ``signoff sim signoff/alpine_beacon.toml pcomp --corner slow_hot`` on commit
2adab41 moves the DC power 0.11% over the linear steps and gives 6.65 dBm P1dB and 9.19% PAE, in
8.2 minutes of wall time. At slow_cold the same run moves it 0.06%.

Steps of 2 ns are long enough once the bias has settled. On commit 0d05d3a, behind a 50 ns hold in
both runs, 10 ns steps gave the same P1dB at slow_hot (6.646 dBm) and 9.26% PAE against 9.18%. That
slow copy was read without its flatness check, because its DC power moved 0.27% over its linear steps.
The five-times copy of the later sweep is in the last section.

Fix in the reference
--------------------

The start-up of ``ptat_ref`` now senses the core current with a copy of its mirror into a weak NMOS
pull-down, and a small PMOS pulls the mirror gate down while that node is low. No HBT of the reference
sits in saturation. The reference alone, loaded by one DAC copy, moves VBP by less than 1e-11 V over
20 ns of 2 ps steps at tt, slow_hot and fast_cold, where the old start-up moved it 6.5 mV at slow_hot
(plain ngspice runs of ``ptat_ref`` with the kit's corner models). With the reference fixed, a hold
of 4 dwells gives the same P1dB at slow_hot as 24 dwells within 0.003 dB, so the sweep now holds for
4 dwells (8 ns), which halves its run time.

``make pcomp-dwell`` on commit 54435be, with the extracted core and the fixed reference, gave 7.269
dBm and 10.28% PAE at slow_hot with 2 ns steps and 7.327 dBm and 10.44% with 10 ns steps, so PAE did
not hold within 0.1 point.

Steps of 4 ns
-------------

With trapezoidal steps of 0.5 ps (failure note "Gain lost to the transient's step size") the 2 ns
sweep at slow_hot still moved. A copy of its deck with 10 ns steps gave 8.024 dBm and 12.27% against
8.001 dBm and 12.15% (commit 242041b, deck copies run by hand). The DC power at P1dB was 51.57
against 51.80 mW. Under drive, the DC power of each step jumps at the step and relaxes with a time
constant of about 3 ns, plus a slower tail. At the step above P1dB of the 10 ns copy it read 51.49,
51.41, 51.36 and 51.30 mW at 2, 4, 6 and 10 ns into the step. With 2 ns steps the excess of every
earlier step adds up, and a sum of the 10 ns copy's own responses put the excess at P1dB at about
0.17 mW for 2 ns steps, 0.11 mW for 3 ns and 0.07 mW for 4 ns.

The sweep now steps every 4 ns and holds its first level for 2 dwells (8 ns, as before).
``make pcomp-dwell`` compares it with a copy at 20 ns. On commit ebdb6df at slow_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 ns steps
     - 20 ns steps
   * - P1dB
     - 8.012 dBm
     - 8.028 dBm
   * - PAE
     - 12.21%
     - 12.29%
   * - DC power at P1dB
     - 51.68 mW
     - 51.54 mW
   * - Psat
     - 9.82 dBm
     - 9.75 dBm
   * - Lowest step less ``ac`` gain
     - -0.016 dB
     - -0.016 dB

P1dB holds within 0.02 dB and PAE within 0.08 point. The DC power moved 0.005% and 0.002% over the
linear steps. The 4 ns sweep took 709 s on one thread, against 430 s with 2 ns steps, and the 20 ns
copy about 53 minutes. Psat, a stretch row at tt, still falls 0.07 dB with the longer steps.
