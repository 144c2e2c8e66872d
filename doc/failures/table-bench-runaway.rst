Thermal runaway in the device table bench
=========================================

The fT table bench first drove the base from a swept voltage. Near 105 C with self-heating on, the
device ran away and the solver failed. The bench now feeds the base from a DC current source swept from
1 nA to 8 mA, and reads h21 from the collector current.
