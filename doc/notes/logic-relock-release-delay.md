# Relock after a 5 us loss swings 0.55 % at ss_hot

In the holdover bench's return case, at ss_hot and 125 C, the output frequency moved 0.55 % from 2.40 GHz during the relock, against 0.39 % at ff_cold and 0.45 % at tt. The loss itself, with the reference kept absent, stays within 0.12 % at every corner.

Cause: the realignment restarts the divider on a reference edge, and its first clk_div edge follows that edge by the divider's release delay, measured at 125 C at 0.69 ns (ff_cold), 0.80 ns (tt) and 0.96 ns (ss_hot). The architecture counted on about 0.5 ns. The loop starts acquisition with that phase error and removes it within a few hundred nanoseconds, which takes the frequency excursion seen. The logic only chooses the reference edge on which the divider restarts, so it cannot take the delay out.

Fix: none in the logic. The excursion grows by about 0.57 % per nanosecond of release delay at all three corners, so it would stay under 0.5 % with a release delay below about 0.87 ns at ss_hot. That is a change to the divider's reset release, or a delay in the PFD's reference path built from the same gates as the divider so that it tracks the release delay over corners, and neither is built yet. The holdover bench prints relock_drift_pct at every corner so that the case stays visible.
