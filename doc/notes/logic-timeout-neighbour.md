# ACQUIRE timeout's neighbour step thrown away

With the pump's upper limit 50 mV above vmid, as the logic bench's pinned case sets it, code 16 reads nearest to the target, pins at that limit with the VCO fast and counts within 1, while code 17 can lock below vmid. Each ACQUIRE timeout stepped to 17 and entered SETTLE, and the move from SETTLE to SEARCH set the band back to the start code, so the new search returned 16 again. 250 us gave seven searches with every ACQUIRE on 16, no lock and no cal_fail. With a pump range narrower than one band step the same loop ran between two codes that can neither lock, again with no cal_fail.

## Cause

The timeout reached the neighbour band only through a new search, and the search starts from code 16 whatever band it is entered with.

## Fix

The first timeout after a search now steps one band toward the error and acquires there with no search. A count outside the lock window (±1) gives the direction. Within it the count cannot tell a pinned loop from one still pulling in, so the direction comes from the detector: the sequencer counts the cycles of each count window in which UP is still high at the clk_div edge, and more than half of the window marks the VCO as slow. A loop pinned at a limit keeps one pulse saturated, so the sign is clear. The step passes through SETTLE for its 128 cycles with the filter preset, so that the acquisition on the neighbour starts from vmid, not from the limit where the old band pinned. Without the preset, the loop in the 4-step drift case slewed from the pump's limit, lock was declared while it was still settling, and a hold dropped the lock 20 ns later.

A timeout on the neighbour starts one new search. If that search returns a code already tried (the searched code or its neighbour), the controller raises cal_fail and keeps acquiring on the search's best code with no further step or search. A step past either end of the bank ends in cal_fail at once, as before. A lock clears the record of tried codes.

The timeout stays at 8 count windows (20.5 us). A cold start locks in its first ACQUIRE, so the timeout does not enter lock_time. The longest cold start of the logic bench gave 23.0 us from enable, unchanged by this fix, and the model bench's cold-start sweep at tt (`signoff sim signoff/llaclk.toml model --corner tt`, model with schematic blocks) gave 23.17 us with no start left unlocked.

## Verification

Every figure below comes from the logic bench (`signoff sim signoff/llaclk.toml logic`, tt tuning table of tests/cases), the RTL in Icarus around the model, including the 0.60 us of start-up that the table gives.

The next table lists the cases that cover the change.

| case | set-up | result |
|---|---|---|
| pinned_neighbour | upper limit 50 mV above vmid, code 16 6.3 MHz fast at vmid (0.10 % fast at the limit), code 17 0.24 % slow at vmid | 16 counts 256 and 257 without lock, timeout after 20.49 us, lock on 17 with one search, 44.70 us from enable |
| narrow_range | pump range 60 mV around vmid, target between codes 16 and 17, neither reaching it | search keeps 17, timeout, 16, timeout, search keeps 16, cal_fail 59.43 us after the first ACQUIRE (bound 62.5 us), no search or step in the next 41 us |
| drift_far_beyond_reach | tank drifts 4 steps slow in lock | timeout, step to 15 through the preset, lock on 15 with no search |
| pinned_loop | code 31 pinned fast at the end of the bank | no lock, cal_fail at the timeout |
| cal_fail_slow_tank, cal_fail_fast_tank | every code slow or fast | cal_fail on code 0 or 31, no further search |

The final comparison reads codes 16 and 17 about equally far off in the pinned case, so which one the search keeps depends on the window phase. The case tries up to twelve phases of the reference until the search keeps 16; with the present table the first phase does. With the previous RTL, pinned_neighbour locked on 17 only after a second search, 60.7 us from enable, and narrow_range gave three searches and no cal_fail within its bound.

Synthesis for sky130_fd_sc_hd (`yosys -p "read_liberty -lib LIB; read_slang rtl/*.sv; synth -top llaclk_control -flatten; dfflibmap -liberty LIB; abc -liberty LIB; opt_clean; check -assert; stat -liberty LIB"` with the tt liberty file) gives 1137 cells, among them 190 flops, every one with asynchronous reset or set (179 dfrtp, 7 dfstp, 4 dfrtn), and no latch.
