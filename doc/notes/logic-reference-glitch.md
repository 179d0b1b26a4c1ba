# Extra reference edge read as tank drift

With the loop locked, one extra reference edge 5 ns after a regular one trips the detector's short watchdog and gives a hold in which every clk_div cycle still carries a reference edge. The drift rule took such a hold for a tank beyond the varactor's reach. A second glitch 3 us after the relock that followed the first then stepped the band and started a whole search, and the loop had not locked 8 us later.

## Cause

The controller told a reference fault from drift only by an empty clk_div cycle during the hold. A missing edge leaves one, an extra edge does not: it puts two edges into one cycle, and the hold that follows looks exactly like the one a drifting tank gives.

## Fix

The reference monitor (rtl/llaclk_reference_monitor.sv) times every prescaled reference period, four edges of the Gray count from one wrap to the next, in clk_div cycles. In lock each period lasts exactly four cycles. An extra edge closes one period in three cycles and a missing edge stretches one to five, so a period of three cycles or less (short limit) or of five or more (long limit) raises the monitor's irregular output for four cycles. A hold during which irregular or an empty cycle is seen is a reference fault and never steps the band. Either limit only marks the hold, so a period outside the limits in any other state changes nothing.

The divider's realignment pause stops clk_div for one reference period. clk_div is low as div_rst rises, so two reference edges fall between two samples and the period across the pause lasts three cycles, the signature of an extra edge. While realign is high and for one cycle after it, the monitor discards the running period, and it starts timing again at the first wrap after that. A realignment therefore never marks the hold that may follow it.

## Synchronisers and resets

The same change gives the Gray sample and the late sample of UP or DN a second stage each: both are taken on the clk_div falling edge and pass a rising-edge flop before any logic reads them, which leaves two thirds of a period for settling. The monitor reads both one cycle later than before, so a loss is flagged one reference edge later. Each clock domain (clk_div, ref_in and pclk) now releases its reset through its own synchroniser (rtl/llaclk_reset_sync.sv), asserted at once and released on the second clock edge. The realignment flops on ref_in have a second one, which the dead-clock flag also clears. The drift state (drift_armed, drift_left) is cleared when enable falls and at every ACQUIRE timeout.

## Verification

Every figure below comes from the logic bench (`signoff sim signoff/llaclk.toml logic`, tt tuning table of tests/cases), the RTL in Icarus around the model.

The next table lists the cases that cover the change.

| case | what it does | result |
|---|---|---|
| two_glitches | extra edge 5 ns after a regular one in lock, and a second one 3 us after the relock | two holds, both relock 5.55 us after their glitch with one realignment, band kept, no search |
| return_after_5us | reference back after 5 us, delayed by 0 to 7/8 of a period in eighths, so that it returns at every phase against clk_div | each relocks on its first realignment in 5.52 to 5.54 us |
| ref_stop_acquire | reference gone for 5 us in ACQUIRE, back at four phases a quarter period apart | each relocks on its first realignment in 5.52 to 5.54 us, loss flagged after 4 edges |
| drift_cleared_by_enable | a hold with every edge present (reference delayed by 2 ns), enable low, a new cold start and the same hold just after the lock | band kept after the second hold |
| drift_past_reach | tank drifting just past the varactor's reach | the recurring hold still steps the band and searches |

With the previous RTL, two_glitches stepped the band from 16 and searched, with no relock within 8 us of the second glitch, and drift_cleared_by_enable stepped the band after the second hold. With the extra stage, ref_stop_acquire and ref_stop_after_return flag the loss after 4 missing edges (3 before) and ref_stop_search after 3 (2 before), within the specification's 4. The holdover bench at tt and 125 C (`signoff sim signoff/llaclk.toml holdover --corner tt`, model with schematic blocks) gave 3 edges for ref_loss_flag in lock (2 in the last sign-off run), 0.113 % of ref_loss_drift and 0.221 % of relock_drift.
