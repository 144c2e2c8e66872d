The trim search without its resets
==================================

The trim search of the benches (``benches/trim_search.inc``) set each trial code by ``alterparam``
and ``reset``, and every reset parses the whole deck again, 0.3 to 0.7 s each of the six times. The
five decisions now move the code lines by ``alter`` on their sources, with the parameter moved too.

With the final operating point also taken after ``alter``, the model's temperature deck at tt lost
its operating point at -25 C with the 27 C code held ('Transient op failed, timestep too small', in
a ``signoff sim`` of the model bench). Nothing in the circuit had changed: the decks after the trim
ran on the solver's state of the five decisions, not on a freshly parsed circuit, and the gmin
stepping of these decks is close to chaotic (see 'KLU and the operating point over temperature').

Fix: the final code is set by ``alterparam`` and a reset, as before, so that whatever a deck runs
after the trim starts from the same state as it did. The search now parses the deck twice in place
of six times. A run whose code lines cannot be read (a deck whose ``.save`` lacks ``c4l``, as
``pcomp``'s first did in this change, which set every bit to 0 and trimmed to code 0) ends with exit
code 1 instead of measuring at a wrong code, and so does a run where the code read back on the lines
after a decision's operating point is not the trial code (a copy with one ``alter`` aimed at the
wrong source stopped with 'the code lines read 10 at trial code 12'). Runs by ``signoff sim`` afterwards gave the figures of
the clean-clone CI run of commit fea46be at the four corners for ``held``, ``model`` (apart from the
path's dwell, below), ``sparam``, ``calib`` and ``pcomp`` at slow_hot with its crossing.

The model's whole-path sweep went from 4 ns to 2 ns steps in the same change, as ``pcomp`` had
before it; ``model_p1db`` moved by 0.006 to 0.018 dB at the four corners.
