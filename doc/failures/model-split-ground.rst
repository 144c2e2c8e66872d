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
driver's stand-in load returns to node 0. The two-ports are taken one port at a time. Two fixes
were open: to sweep the two stages in separate transients, or to return the stand-ins to the paddle,
and both needed the reworked RF path to be stable with ``lgnd`` first.

Once the path was stable on its ground, the stand-ins were returned to the paddle, and the driver's
sweep compressed normally, but it still read 0.69 to 1.05 dB under its two-port at every corner (the
model bench of the clean-clone CI run of commit 62c588a), while the output stage's sweep agreed within
0.011 dB. A copy of that run's tt sweep deck with the output stage's generator at 0 V, run for its
first three steps outside the repository, gave the driver's output 0.98, 0.98 and 0.97 dB higher than
with both generators on, the same figure as the error. So driving the output stage at the same time
reaches the driver's output, at a phase that has nothing to do with the cascade's. The common ground
lead is the likely path, since with ``lgnd`` at 0 the sweeps had agreed, but no run on the present
circuits singled it out. The two-ports see no such drive, since each is taken with the
other stage's port terminated.

Fix: the model bench sweeps each stage in a transient of its own, with the other stage biased and its
generator at 0 V, both for the sweeps at the corner and for the held-code sweeps. ``signoff sim
signoff/alpine_beacon.toml model --corner tt`` with the fix gives -0.011 dB for the driver's sweep and
-0.015 dB for the output stage's, and the model's P1dB now lies 0.056 dB above the transistors' (0.25
dB before), its PAE 0.09 point above (0.65 before). The bench's block runs took 36.6 CPU-minutes at tt
against 30.2 before.
