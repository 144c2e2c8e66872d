Comparison operators in ngspice control blocks
===============================================

The trim search first compared node voltages with ``<`` and ``>``. ngspice reads these as output
redirection in a control block and stops with 'ambiguous output redirect'. The search uses ``lt`` and
``gt``.
