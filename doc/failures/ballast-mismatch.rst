Replica ratio spread with 100 mV of ballast
===========================================

With the 100 mV ballast of the plan, 20 mismatch samples of ``pa_core`` alone gave a replica-to-output
sigma of 2.8%, against a budget of 2%. The rppd ballast itself was not the cause: runs with only the
resistors drawn moved the ratio by under 0.4%, while the HBT area draw alone gave about 2%.

The ballast is now 200 Ohm (0.2 V at 1 mA), the common-base bias was raised to 1.8 V (later 2.05 V) to keep 0.7 V across
the common-emitter units, and the bias mirror's reference ballast was scaled to match. ``make
mismatch-core`` on commit a66a828 gives 1.80% sigma.
