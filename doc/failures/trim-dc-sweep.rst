The trim search as one DC sweep
===============================

Every operating point of the benches starts with gmin stepping (see 'KLU and the operating point
over temperature'), about 0.6 to 1.2 s each at the corners, and the trim search of ``sparam`` solves
five of them for its decisions. A DC sweep solves each point from the one before it, so one sweep of
all 32 codes, with the SAR's decisions read from its points afterwards, looked cheaper than five
operating points from scratch.

A copy of ``sparam`` at slow_hot drove the five code lines from one swept source through behavioural
sources, each taking its bit of the code, and swept the code from 0 to 31. The decisions read from
the sweep gave code 18, the code of the five operating points, but the sweep took 43.7 s against
about 4 s: at 19 of the 31 steps the solve from the point before failed and ngspice fell back to
gmin stepping, slower there than in an operating point of its own. A sweep in Gray order, so that each
step moves one line only, took 52.9 s, and a larger iteration limit (``itl2``) 73 s. A step that
moves no line (code 18.0 to 18.4) and single steps such as 16 to 17 solved by continuation, so what
fails is the jump of the DAC's and level shifters' nodes at most code steps, not continuation as
such.

Fix: none; the search keeps its five operating points, moved by ``alter``. ``sparam`` instead keeps
the trimmed code on the lines without parsing the deck again and reports it from the operating point
of its first analysis (``option keepopinfo``), ten operating points and one parse in place of eleven
and two, with every figure of its 36 runs the same as before (``signoff sim`` of the four corners).
Tried on the same operating point at slow_hot and rejected as well: ``gminfactor`` 100 (0.93 s against
0.81 s) and 3 (1.78 s), the first Newton iteration back on (1.19 s), and no gmin stepping at all
(43.6 s, no solution).
