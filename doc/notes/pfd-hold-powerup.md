# Hold high from power-up with arm already high

A PFD testbench that started with arm high read hold high from the first picosecond, with no UP or DN pulse.

Cause: the hold latch powers up in either state, and only a low arm clears it.

Fix: none in the cell. arm comes from a flop with asynchronous reset and is low until the pump is enabled, which clears the latch. Every PFD testbench starts with arm low for 5 ns.
