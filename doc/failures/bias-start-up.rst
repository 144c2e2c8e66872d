Start-up runs of the reference
==============================

Three faults of the test setup looked like start-up faults of the reference. MOS junction areas were
first given in square metres of the wrong scale (5.44u for 5.44 um2), which made nF of junction
capacitance that drifted for microseconds. Runs started with uic from all zeros left the PSP devices
with wrong currents and the HBTs stopped with 'timestep too small'. With self-heating on, the all-zero
start still stopped at slow_hot and fast_cold.

Areas are now written in p (5.44p). The benches hold power-up nodes with .ic and never use uic.
Self-heating is off in the reference's own HBTs, which run at 10 uA and heat under 0.2 K, and stays on
everywhere else.
