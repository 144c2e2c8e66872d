Stage sweeps of the model with a shared ground lead
===================================================

The model bench sweeps the driver and the output stage in one transient of the split fixture, each
stage from its own generator, and compares each sweep with the stage's two-port from ``ac``. Since the
die's ground reaches the board through ``lgnd`` (10 pH by default), that comparison fails at tt.
``signoff sim signoff/alpine_beacon.toml model --corner tt`` on commit ebdb6df stopped with "the sweep
compresses only 0.00 dB", because the driver's sweep read 10.44 dB at its lowest step against
13.50 dB from its two-port, and rose with drive instead of compressing. The output stage's sweep read
20.15 dB against 20.07 dB.

The same run with ``--at lgnd=0`` gave 10.24 against 10.23 dB for the driver and 21.32 against
21.33 dB for the output stage, and the transistors' whole-path sweep came within 0.010 dB of its
``ac`` gain. Both runs are on the schematic with the extracted core.

We think the cause is the shared lead. In the transient both generators run at once, so the output
stage's RF current through ``lgnd`` moves the paddle, which is the driver's emitter return, while the
driver's stand-in load returns to node 0. The two-ports are taken one port at a time. This is not
mended yet. A fix would sweep the two stages in separate transients, or return the stand-ins to the
paddle, and it needs the reworked RF path to be stable with ``lgnd`` first.
