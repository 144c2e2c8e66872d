Driver sweep short of compression with the 10 pH ground
=======================================================

With the die's ground on the board through ``lgnd`` at its default of 10 pH, the model bench stopped
at tt on the driver's Rapp fit ("the sweep compresses only 0.06 dB, short of its 1 dB point"). In
the driver sweep of ``model_sweeps`` the driver's gain into the output-stage stand-in rose from
9.71 dB at the lowest step to 10.97 dB at +8 dB and was still 10.86 dB at +12 dB, so the stage
expanded by 1.2 dB instead of compressing. The transistors' power sweep of the same run still
reached its 1 dB point (9.66 dBm out), with 0.09 dB of it in the driver.

The cause was not isolated. The ground inductance is common to every return, the driver's and its
bypass lead's included, and how it acts on the driver under drive was not checked. The RF
path is being reworked for the new ground plan, and the model bench was run with ``--at lgnd=0``
meanwhile. The fit was not relaxed, since a driver law fitted to an expanding sweep would put a
wrong Psat into every model figure.

Run: ``signoff sim signoff/alpine_beacon.toml model --corner tt -j 1`` on commit fdebcfd (drawn
core extracted, other blocks schematic).
