# Varactor span under three band steps

The first full sweep at tt gave band steps of 16 MHz near 2.40 GHz and a varactor span of 44 MHz, so span_steps was 2.66 against the specification's 3.

Cause: the 33 fF bank unit with a 5 um switch made the LSB 14 fF differential instead of 12 fF, and the 48 um by 0.5 um varactors with 0.20 pF coupling MIMs moved only 40 fF differential over the window.

Fix: the unit MIM went to 26 fF and its switch to 4 um, which gives steps of about 12 MHz at 2.40 GHz. The varactors were made 32 um by 1 um, which lowers the overlap share of their minimum capacitance, and the coupling MIMs grew to 0.26 pF, so the span is now 58 MHz at the lock band. span_steps is 4.49 at tt, 3.96 at ss_hot and 4.76 at ff_cold, and the varactor gate peak stays at 1.88 V or less.
