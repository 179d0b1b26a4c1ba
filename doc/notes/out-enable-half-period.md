# First and last gated pulse cut short

The first gate bench run at tt gave a first pulse of 27 % of the period after an enable, and a runt after a disable. The second synchroniser flop changed 135 ps after the falling clock edge and the enable latch passed it 138 ps later, so the new enable level reached the nand after the clock had risen again.

Cause: the path from the falling edge through the second flop, the latch and the enable inverter has half a period (208 ps), and the first flops and latch took 273 ps.

Fix: wider pass gates and inverters in the latches, and the nand takes its clock through four inverters instead of directly from clk. At ss_hot the nand clock then rises about 100 ps after the enable settles and falls about 100 ps before the latch output can move.
