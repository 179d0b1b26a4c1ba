# Reference loss early in ACQUIRE kicks vtune 1 %

In the logic bench case that returns the reference after 2 us and removes it again 320 ns into ACQUIRE, the output frequency moved 1.0 % from 2.40 GHz with the recorded tt table before the hold took effect. The same loss in LOCKED moves it about 0.12 %.

Cause: in ACQUIRE the short watchdog is not armed, since lock is low, so the pump runs until the long watchdog latches hold after about 15 ns. That puts about 1.9 pC on C2 and C3 before C1 takes it up. The reference monitor flags the loss two clk_div cycles after the missing edge, too late to help, because the controller can only lower arm on a clk_div edge.

Fix: none in the logic. Raising lock early in ACQUIRE would arm the short watchdog, but the first PFD pulses after a realignment are as long as the release delay (0.8 to 0.96 ns), which would trip it. The limit lies in the long watchdog's delay. The specification's 0.5 % row is judged with the loss in lock, where the case meets it, and the ACQUIRE case is printed by the logic bench as peak_error_pct.
