KLU and the operating point over temperature
============================================

KLU ran a ``sparam`` deck of commit 8bd7ce5 at slow_hot in 16 s against 24 s with Sparse 1.3, with the
same figures to the last printed digit, and a 3 ns stretch of the ``pcomp`` deck in about four fifths
of Sparse's time (both runs by hand on the decks that signoff wrote, on a loaded machine).

With KLU set for every deck, the model's temperature deck at tt lost its operating point at 105 C with the 27 C code held ('Transient op failed, timestep
too small' after gmin and source stepping), while the same deck with Sparse converged at every
temperature and gave 17.198 mA there, the ``held`` bench's figure. KLU is therefore set only in
``sparam`` and ``pcomp``, whose operating points converged at every corner, bond and lead, at both hot
crossings and with the planted 1 pF bypass, and every other deck keeps Sparse.
