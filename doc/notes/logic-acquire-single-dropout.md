# Single missing reference edge unseen in ACQUIRE

In the two-dropout case the first missing edge came in LOCKED and was flagged, but the second came 3 us later, while the loop was still reacquiring, and ref_lost never rose. The band was kept, so the case met its band rule, yet one of the two losses went unreported.

Cause: outside lock the reference monitor needs two empty clk_div cycles in a row before it calls an edge missing, because during the band search clk_div can run up to 15 % faster than the reference and leave single empty cycles. In ACQUIRE one missing edge leaves exactly one empty cycle. The long watchdog does not fire either, because the DN pulse ends at the next reference edge after 10 ns, short of its 15 ns.

Fix: with the PFD armed, an empty cycle in which UP or DN was still high at the clk_div falling edge, followed by a cycle in which neither was, now counts as a missing edge. A reference edge that drifts past the sampling point during pull-in keeps the pulse late on the following cycle, so it does not match. Both dropouts are now flagged, each leads to one holdover and realignment, and the band is kept.
