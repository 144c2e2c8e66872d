Negative real part at the driver's common-base base
===================================================

With R1 at 24 Ohm and C1 at 0.6 pF, the real part into the driver's R1 and its six common-base bases
was negative wherever C1 and a 50 or 100 pH lead turned inductive. The bases show a negative
resistance that falls roughly as the square of frequency, about -61 Ohm at 20.5 GHz, where 0.6 pF
resonates with 100 pH, so R1 + Re Z came to -36.97 Ohm there at tt with 0.2 nH, and to -44.61 Ohm with
fast HBTs at 105 C and 2.375 V (``signoff sim`` of ``sparam`` with the new measurement on commit
fa08ae4). K stayed above 2.7 at those points, but the row as the specification writes it was missed
at every corner with a 50 or 100 pH lead.

The bench had not seen it. ``sparam`` read the real part into the bypass pin with its lead opened,
and there the 4.4 kOhm divider at MID shunts the base branch, whose reactance is some hundreds of Ohm,
so most of the branch's negative real part does not reach the pin. The window opened where that
impedance plus the lead turned inductive, and the branch's own capacitive reactance kept it shut up to
60 GHz, so the figure fell back to the real part at 60 GHz: +12.87 Ohm at tt with 0.2 nH and 100 pH,
and +8.9 Ohm at worst in the CI run of commit 9287c90.

``sparam`` now drives 1 A of AC into each end of R1 in turn, with the leads in place, and takes R1 out
of the impedance matrix of its two nodes, so the figure is the impedance into R1 and the base with R1
lifted off MID. The window opens where the bypass itself, C1 and its lead, turns inductive. A copy of
the deck at tt with R1 lifted through 1 H and driven at its free end gave -28.2 Ohm at 21.26 GHz,
against -30.8 Ohm from the matrix. The lifted reading has R1's own capacitance at its free end in
parallel, and taking 1 fF out of it gives -30.7 Ohm.

The fix sets C1 against R1. The negative resistance at the window's edge scales with C1 for a given
lead, since the edge lies at 1/sqrt(Lbyp C1). Four pairs were run in a copy of the ``sparam`` deck with
the same measurement, at tt, slow_hot, fast_cold and fast HBTs at 105 C and 2.375 V, with 0.2 nH and
0, 50 and 100 pH:

1. 80 Ohm with 0.6 pF: +4.6 Ohm at worst (fast HBTs at 105 C, 2.375 V, 100 pH).
2. 50 Ohm with 0.3 pF: +14.3 Ohm (fast_cold, 100 pH).
3. 40 Ohm with 0.2 pF: +8.0 Ohm (fast_cold, 100 pH).
4. 60 Ohm with 0.2 pF: +26.6 Ohm (fast_cold, 100 pH).

The gain moved by under 0.1 dB and K by under 0.06 in every case, so the fourth was kept. It is the
output stage's R1 and gives the driver's base about the output stage's impedance at 24 GHz with 6
units in place of 16. The base then swings more under drive (96 against 68 mV peak to peak at the
cascade's P1dB at fast_cold), but the driver's common-base units peak at 0.84 V of Vcb at that drive,
against 0.85 V before, and ``pcomp`` is unchanged to 0.01 dB (``signoff sim`` at fast_cold on both circuits).
