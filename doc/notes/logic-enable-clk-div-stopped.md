# Clearing ENABLE left the controller locked

With the part locked, CTRL written 0x00001000 (ENABLE cleared, CODE 16) left the controller in LOCKED with lock and arm high, and every STATUS read for the next 2 us showed 0x0001110c, LOCK set. Setting ENABLE again ran no band search. llaclk_power_up on a locked part returned LLACLK_OK 8.2 us after the call without the controller ever passing through RESET, because a relock through HOLDOVER set EVENTS.LOCKED.

## Cause

en is the pclk flop of ENABLE itself, and en stops div_inbuf and the divider, so clk_div stops at once. The controller took ENABLE only through a two-flop synchroniser on clk_div, which is never clocked with ENABLE low, so its return to RESET never ran. The status snapshot is carried to pclk on clk_div edges as well, so STATUS kept its last LOCKED word. When ENABLE rose again, the divider restarted at an arbitrary phase against the reference, the watchdog tripped, and the controller relocked on its old band through HOLDOVER.

The logic bench had not shown it, because its plant kept the model's divider running while en was low, unlike the transistor divider.

## Fix

The plant (python/llaclk/cosim.py) now holds the model's divider while en is low, as div_rst holds it, and restarts it when en rises. During a bus access en is watched as it moves, so the divider stops and starts at the pclk edge of the CTRL write and not at the next reference edge.

In the RTL, ENABLE low holds the whole clk_div domain in reset. rst_n and ENABLE together drive the reset synchronisers on clk_div in rtl/llaclk_control.sv and rtl/llaclk_regs.sv. The reset is asserted at once and released on the second clk_div edge after en rises. The enable synchroniser and the sequencer's return to RESET on enable low are gone, since neither can act. On the pclk side the held snapshot, which stays at its reset values while the clk_div side is in reset, is copied on every cycle with ENABLE low. STATUS, COUNT and COMPARE therefore read their reset values from the cycle after the write, and no word from before the write is shown after it. A LOCK that STATUS showed sets EVENTS.UNLOCKED on the pclk side, because the clk_div side cannot report the fall. The RELOCK toggle is cleared while ENABLE is low, so both of its ends start from 0. Events not yet carried to pclk when ENABLE falls are lost with the reset. The register model (python/llaclk/registers.py) follows the same rules.

## Cases

tests/cocotb/test_registers.py holds two cases for this fault.

| case | what it does | before the fix | with the fix |
|---|---|---|---|
| disable_in_lock | ENABLE cleared in lock, STATUS read every 100 ns for 2 us, then ENABLE set | LOCKED, lock and arm high, LOCK in every read, no search | RESET, lock and arm low, no read with LOCK, one search, lock 23.2 us after ENABLE with the model's start-up |
| power_up_when_locked | llaclk_power_up on a locked part | LLACLK_OK after 8.2 us, never in RESET | LLACLK_OK after 25.0 us, RESET 0.16 us after the call, lock 23.7 us after it |

Both figures come from the logic bench around the model with the tt tuning table of tests/cases, on the RTL in Icarus. With the faithful plant, case control_read_back, which writes CTRL patterns with ENABLE set and cleared, and the disable step of case power_up also missed before the fix.

Case reference_absent_at_reset read REF_LOST with ENABLE never set, which only the running model divider allowed. It now sets ENABLE and reads STATUS in SETTLE, with the same checks of REF_LOST in STATUS and EVENTS.

While en was read only at reference edges, the restarted divider's first edge always came about 1 ns after a reference edge. In that form the first search window of case power_up counted 256 on code 16, whose count at the preset is 256.9, the search kept code 16, and the case's check of the band nearest 2.40 GHz (17) missed. Which of the two codes that can count within one of 256 a search keeps depends on the window phase, as in case relock_one_search, so that check holds only at the phase the plant gives.
