# Pinned-loop case stopped pinning after vmid moved

After vmid moved from half of vdd to 0.42 of vdd, the logic bench's pinned_loop case reported a loop declared locked, with vtune at 0.853 V and no frequency error.

Cause: the case narrowed the pump's upper limit to a fixed 0.95 V and placed code 31 6 MHz fast at vmid. With vmid at 0.76 V the loop reaches the 6 MHz within 0.1 V, so it locked properly and the case no longer showed a pinned loop.

Fix: the case narrows the upper limit to 50 mV above vmid, which keeps its premise at any preset. The loop then pins at 0.804 V with 0.13 % of error, counts within 1, and the controller leaves ACQUIRE at its timeout without declaring lock.
