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
| reference delay load pfet l=2.9 for 0.29 | holdover, tt | reference_delay_ns 2.568, restarts -1.57 to -1.26 ns, relock_drift_pct 1.3438, drift_pct 0.13 | caught |
| same | holdover, ss_hot | reference_delay_ns 3.216, relock_drift_pct 1.6046, drift_pct 0.1274 | caught |
| same | holdover, ff_cold | reference_delay_ns 2.103, relock_drift_pct 1.1145, drift_pct 0.1333 | caught |
| none | gate, tt | min_pulse_pct 48.98, duty_pct 50.256 | baseline |
| second synchroniser flop with clk and clkb swapped | gate, tt | min_pulse_pct 47.95 | not caught |
| enable latch with its two clocks swapped | gate, tt | min_pulse_pct 33.93 (enable at phase 5 ps) | caught |
| same | gate, ss_hot | min_pulse_pct 18.65 | caught |
| same | gate, ff_cold | min_pulse_pct 39.15 | caught, near the limit |
| latch pass pfet gated by open instead of openb | gate, tt | none, the bench stops with "disable at 5.8333e-09 s left the output running" | a crash, no catch |
| enable latch fed from en instead of sync2 | gate, tt | min_pulse_pct 33.65 (enable at phase 319.69 ps) | caught |
| same | gate, ss_hot | min_pulse_pct 0, a runt (enable at phase 262.5 ps), disable_pulse_pct 22.66 | caught |
| same | gate, ff_cold | min_pulse_pct 46.19 | not caught |

The reference delay slip is planted as tests/faults/pfd_delay_load_wide.patch (row relock_drift), and the latch slip as tests/faults/outgate_latch_clock_swapped.patch (row gate_pulse). The reference delay load drawn long and the enable latch fed from en were caught as well but are not planted, because they test the same rows and the second misses at ff_cold.

## 2 Watchdog slips

The model applies the short watchdog while lock is high, and the loss case starts in lock, so the long ramp never sets the kick after a loss of reference. A late long watchdog would show only where an UP or DN pulse lasts longer than 14 ns with lock low. In the relock the restart errors stay below 0.5 ns, so its pulses are far shorter than that.

The watchdog runs of the blocks stop 6 ns (short) and 30 ns (long) after the lone edge, so a hold later than that stops the bench instead of moving a figure. The short ramp typed at 115 holds 4.73 ns after UP at tt. Scaled from the 0.93 ns of the correct ramp at ss_hot, it would hold about 5.4 ns there (an estimate, not run), which together with the 1.1 ns reference delay comes after the end of the run. Its drift is also only 0.11 % over the limit at tt. That slip is therefore not planted.

The holdover test of the RTL was also run alone (llaclk.cosim, test_holdover) on the tt holdover measurements of the clean-clone rehearsal from 08:26 UTC, with one block figure changed each time. These figures come from the model. A short watchdog of 2, 3 and 4 ns gave drift_pct 0.32, 0.44 and 0.54. A leakage of +1 and -1 uA gave drift_pct 0.89 and 1.08, and +3 and +10 uA gave 2.16 and 6.33 with the loop still locked before the loss. A slip in the pump or filter would therefore have to leak about a microampere in hold, and none was found in the netlists that does so without upsetting the pump. A pump sink ten times weak (icp_up 17.9 uA) stops the test with "lock fell before the reference was removed". A reference delay moved by -0.6, -0.9, +1.0 and +2.0 ns, with the restart errors moved to match, gave relock_drift_pct 0.52, 0.60, 1.36 and 1.33.

## 3 Reference delay slip

The wide load slows each divider-like stage of the delay about fourfold. In lock the loop aligns the delayed reference with clk_div, so the lock and the loss of reference are not affected (drift_pct stays at 0.13). At each realignment the first clk_div edge then comes 1.4 to 2.5 ns ahead of the delayed reference, and the loop removes that phase step with a frequency excursion of over 1 %.

The same pfet drawn 2.9 um long instead of 0.29 um has ten times the gate area, and moves the reference delay by 1.4 to 2.1 ns, so the relock drift fails by about as much. The reference delay deck of the blocks was also run alone (blocks.reference_delay, schematic, 125 °C, with the corner headers of the 08:26 UTC rehearsal) for this and two other length slips, and gave the following delays.

| slip | tt | ss_hot | ff_cold |
|---|---|---|---|
| none | 0.900 ns | 1.144 ns | 0.728 ns |
| flop-like stage pull-up l=1.5 for 0.15 | 1.723 ns | 2.186 ns | 1.393 ns |
| divider-like stage load pfet l=2.9 for 0.29 | 2.578 ns | 3.227 ns | 2.112 ns |
| divider-like stage pull-up l=2.9 for 0.29 | no delayed edge within the 5 ns window | not run | not run |

The pull-up drawn long would stop the bench, and the flop-like stage moves the delay by only 0.7 to 1.0 ns, which the model runs above put near the limit.

## 4 Gate slips

With the second flop on the wrong edge, its output changes just after clk rises, while the enable latch is already closed. The latch passes it half a period later, so the gate stays glitch-free and the slip is not caught.

With the latch clocks swapped, the latch is open while clk is high. The enable passes it after clk rises and reaches the nand close to the rise of the nand clock, so the first pulse after an enable starts about 55 ps late at tt. Disables are not shortened (disable_pulse_pct 49.4 at tt).

With the pass pfet of the shared latch gated by open, the pfet conducts in every latch of the flops and in the enable latch while the latch should hold, against its keeper. After a disable the output kept running, which the bench reports as a failure of the run, not as a figure.

With the enable latch fed from en, both synchroniser flops are bypassed and the enable can change at any phase of clk. An en edge can then reach the nand while the nand clock is high and cut a pulse. At ss_hot the bisection found an enable phase (262.5 ps) that gave a runt. At ff_cold the shortest pulse over the sweep and bisection was 46.19 %, so that corner does not catch it.
