# Watchdog trips on pulses well short of its delay

With the short watchdog set to hold after 0.8 ns at tt, UP pulses of only 0.6 ns already set hold, and at ff_cold the shortest pulse that tripped it was 0.55 ns. After the first rework, hold also took 0.83 ns to clear when arm fell.

Cause: seven gates followed the ramp threshold (inverter, two NANDs, two latch NORs and a two-stage buffer), so the ramp had crossed long before hold rose. In the rework, hold was driven from the set side of the latch, which waits for the ramp to recover before it can release.

Fix: the ramp feeds a NOR with lock directly, that NOR and the long-timer inverter set a three-input NOR latch, and hold comes from a separate NOR of armb and the latch, sized for the load. Three gates now follow the threshold, and hold clears 134 to 227 ps after arm falls. With a missing div edge, hold now rises 0.71 ns after UP at ff_cold, 0.82 ns at tt and 0.93 ns at ss_hot. The shortest UP pulse that sets hold lies between 0.58 and 0.62 ns at ff_cold, 0.68 and 0.72 ns at tt, and 0.71 and 0.75 ns at ss_hot (40 ps steps).
