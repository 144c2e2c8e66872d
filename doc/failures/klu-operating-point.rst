KLU and the operating point over temperature
============================================

KLU ran a ``sparam`` deck of commit 8bd7ce5 at slow_hot in 16 s against 24 s with Sparse 1.3, with the
same figures to the last printed digit, and a 3 ns stretch of the ``pcomp`` deck in about four fifths
of Sparse's time (both runs by hand on the decks that signoff wrote, on a loaded machine).

With KLU set for every deck, the model's temperature deck at tt lost its operating point at 105 C with the 27 C code held ('Transient op failed, timestep
too small' after gmin and source stepping), while the same deck with Sparse converged at every
temperature and gave 17.198 mA there, the ``held`` bench's figure. KLU was therefore set only in
``sparam`` and ``pcomp`` at first.

Operating points and transients apart
-------------------------------------

On the circuit with the chokes the choice splits by analysis. Every operating point of these decks
starts with gmin stepping, because the plain Newton start ends on a NaN from the HBTs' thermal
limiting, and the number of gmin iterations that follow is close to chaotic: one operating point
at tt took 1296 iterations with KLU and 206 with Sparse, at slow_cold 2369 and 239, at fast_cold 493
and 686 (``.options acct``, the first operating point of a ``sparam`` deck). With Sparse alone the
gmin stepping of the ``sparam`` deck at slow_cold ran on for over 15 minutes. Sparse with
``noopiter``, which skips the failing Newton start, ran the ``sparam`` deck at all 36 points of the
four corners in 7 to 19 s (473 s in all, one deck a core), against 12 to 47 s with KLU at 12 of those
points, with the same figures to the fourth decimal as the clean-clone CI run of commit fea46be
(only ``base_re_follower`` moved, by 0.003 Ohm, from its finer sweep). ``sparam`` now takes Sparse
with ``noopiter``.

Transients gain from KLU throughout: ``calib`` at tt ran in 47.6 s against 74.5 s with Sparse, with
the same 8669 accepted steps and every figure the same. ``calib``, ``whole``, ``startup``,
``startup_zero`` and the model's two sweep decks (``model_sweeps``, ``model_path``) now take KLU as
``pcomp`` does; runs by ``signoff sim`` of each at the four corners, ``calib`` with its 20 mismatch
samples at tt, gave that CI run's figures, apart from ``bias_startup_zero``, whose greatest and least
times moved from 0.1696 and 0.1029 us to 0.1690 and 0.1025 us. The decks that solve operating points alone
(``held``, ``model_stages``, ``model_temperature``, ``model_noise``) keep Sparse.
