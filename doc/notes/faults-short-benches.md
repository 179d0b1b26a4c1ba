# Circuit faults for the holdover and gate benches

The two circuit test bugs of the sign-off rerun the vco and model benches, the longest ones. Two more were sought that a short bench catches, each a one-line slip in a circuit file. Every run below is `signoff sim signoff/llaclk.toml BENCH --corner CORNER` in a copy of the tree with the patch applied (run folders in /tmp, not kept). The holdover figures come from the RTL around the model with block figures from schematic runs at 125 °C. The gate figures come from the schematic.

## 1 Results

The slips tried and their figures are listed in the following table, with the unpatched tree first.

| slip | bench, corner | figures | outcome |
|---|---|---|---|
| none | holdover, tt | drift_pct 0.13, flag_edges 3, relock_drift_pct 0.2277 | baseline |
| long watchdog ramp rlen=1000 for 100 | holdover, tt | none, the bench stops with "hold never rises" | a crash, no catch |
| short watchdog ramp rlen=115 for 11.5 | holdover, tt | watchdog_short_ns 4.733, drift_pct 0.6092, relock_drift_pct 0.6092, flag_edges 3 | caught, near the limit |
| reference delay load pfet w=16.8 for 1.68 | holdover, tt | reference_delay_ns 3.006, restarts -2.01 to -1.70 ns, relock_drift_pct 1.3291, drift_pct 0.13 | caught |
| same | holdover, ss_hot | reference_delay_ns 3.757, relock_drift_pct 1.5783, drift_pct 0.1274 | caught |
| same | holdover, ff_cold | reference_delay_ns 2.467, relock_drift_pct 1.1059, drift_pct 0.1333 | caught |
| none | gate, tt | min_pulse_pct 48.98, duty_pct 50.256 | baseline |
| second synchroniser flop with clk and clkb swapped | gate, tt | min_pulse_pct 47.95 | not caught |
| enable latch with its two clocks swapped | gate, tt | min_pulse_pct 33.93 (enable at phase 5 ps) | caught |
| same | gate, ss_hot | min_pulse_pct 18.65 | caught |
| same | gate, ff_cold | min_pulse_pct 39.15 | caught, near the limit |

The reference delay slip is planted as tests/faults/pfd_delay_load_wide.patch (row relock_drift), and the latch slip as tests/faults/outgate_latch_clock_swapped.patch (row gate_pulse).

## 2 Watchdog slips

The model applies the short watchdog while lock is high, and the loss case starts in lock, so the long ramp never sets the kick after a loss of reference. A late long watchdog would show only where an UP or DN pulse lasts longer than 14 ns with lock low. In the relock the restart errors stay below 0.5 ns, so its pulses are far shorter than that.

The watchdog runs of the blocks stop 6 ns (short) and 30 ns (long) after the lone edge, so a hold later than that stops the bench instead of moving a figure. The short ramp typed at 115 holds 4.73 ns after UP at tt. Scaled from the 0.93 ns of the correct ramp at ss_hot, it would hold about 5.4 ns there (an estimate, not run), which together with the 1.1 ns reference delay comes after the end of the run. Its drift is also only 0.11 % over the limit at tt. That slip is therefore not planted.

## 3 Reference delay slip

The wide load slows each divider-like stage of the delay about fourfold. In lock the loop aligns the delayed reference with clk_div, so the lock and the loss of reference are not affected (drift_pct stays at 0.13). At each realignment the first clk_div edge then comes 1.4 to 2.5 ns ahead of the delayed reference, and the loop removes that phase step with a frequency excursion of over 1 %.

## 4 Gate slips

With the second flop on the wrong edge, its output changes just after clk rises, while the enable latch is already closed. The latch passes it half a period later, so the gate stays glitch-free and the slip is not caught.

With the latch clocks swapped, the latch is open while clk is high. The enable passes it after clk rises and reaches the nand close to the rise of the nand clock, so the first pulse after an enable starts about 55 ps late at tt. Disables are not shortened (disable_pulse_pct 49.4 at tt).
