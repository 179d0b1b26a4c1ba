# Setup miss of the search arithmetic in the stock flow

The first run of llaclk_logic through the stock flow (flow/flow.sh, slow corner ss_100C_1v60 and fast corner ff_n40C_1v95, 5 % derate) missed setup at the slow corner by 1.68 ns. The worst path ran from the window's cycle counter through the band search arithmetic to cal_fail, with band, attempt and searched_code close behind.

## Cause

The window's result was cycles_next, the saturating increment of the counter, so every decision at the end of a window began with an adder. The distance from 256, the comparison of the two codes' distances, the choice of the best code and its comparison with the codes already tried followed in the same clk_div cycle, about 30 cells in all. The flow's repair could not close it and added buffers instead.

## Fix

The counter now starts each window at 1 instead of 0, so cycles always holds what cycles_next held before, and the result is taken straight from the flop. Every count, and every decision made from it, is the same in every cycle as before. The worst path now starts at measure_upper and runs through the distance and the comparison to attempt.

## Verification

The next table compares the flow before the change with the last run of the flow bench (`signoff sim signoff/llaclk.toml flow`) after it. Both are single runs with OR_SEED 1 on the sequencer of revision 937e9bc, without and with the change, timed one corner at a time on the final database with flow/measure.tcl. The run before the change had neither the li1 via-in-pin setting of flow/config.mk nor the en port of llaclk_logic, which came later, and its violations were not counted.

| figure | before | after |
|---|---|---|
| setup slack, slow (ns) | −1.682 | 0.516 |
| setup slack, fast (ns) | 1.194 | 1.208 |
| hold slack, slow (ns) | 0.453 | 0.318 |
| hold slack, fast (ns) | 0.098 | 0.095 |
| cells | 2489 | 2157 |
| routing DRC and antenna violations | – | 0 |

The logic bench (`signoff sim signoff/llaclk.toml logic`) printed the same line for every case and the reset test with and without the change, failures 0 and unknown_outputs 0. The planted fault tests/faults/logic_final_compare_inverted.patch still applies and still gives 9 failures. The gate-level reset test on the routed netlist gave unknown_outputs 0.
