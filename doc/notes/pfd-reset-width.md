# PFD minimum pulse of 300 ps

The first PFD, with equal ref and div phases at tt, gave UP and DN pulses of about 300 ps, twice the intended reset pulse.

Cause: the reset was built as a NOR of the two state nodes, three inverters of delay and a NAND with arm. The NOR rose through a two-high pfet stack into the delay chain, and the loop from a state edge back to the reset of the same flop took five gate delays before the flop's own two stages.

Fix: the reset is a single gate, rst = not (arm and (upstate or dnstate)), with 4 um pfets in its stack, and the flop's state pull-up and n2 pull-down were widened. The minimum pulse is now 122 to 145 ps at tt, 112 to 134 ps at ff_cold and 132 to 164 ps at ss_hot.
