# Reference loss flagged after every reset

With the register block in front of the controller, EVENTS read 0x08 (REF_LOST) after every release of rst_n, with the reference running from time zero. The controller's ref_lost rose about 40 ns after the release and fell 330 ns later, once the reference had been present for 32 edges. Software that cleared EVENTS before setting ENABLE hid it, but any read before that showed a reference loss that never happened.

## Cause

The reference reaches clk_div as a two-bit Gray count from the prescaler on ref_in. After rst_n rises the prescaler leaves reset on its second reference edge and counts from the third, while the clk_div side leaves reset on its second clk_div edge. The count then needs a falling-edge sample and a rising-edge stage before the monitor sees it move. The monitor therefore saw two empty cycles in a row before the first step arrived, and two empty cycles mark a missing edge. The controller's ref_lost output had always pulsed this way after reset, but nothing read it in RESET until EVENTS latched the rise.

## Fix

The reference monitor (rtl/llaclk_reference_monitor.sv) holds its missing output low for the first seven clk_div cycles after reset. That covers the wait for the first Gray step, up to three reference periods and two stages, with clk_div up to 15 % fast. A reference absent from power-up is still flagged, at the end of the hold-off instead of two cycles after the release. The hold-off acts only after reset, so a reference lost later is flagged exactly as before.

## Verification

The logic bench (`signoff sim signoff/llaclk.toml logic`) runs the cases below on the RTL in Icarus around the model, with the tt tuning table of tests/cases.

| case | what it does | result |
|---|---|---|
| reset_values (test_registers) | every register read 1 us after the release, controller disabled | EVENTS 0, STATUS 0x00001000 |
| power_up (test_registers) | ENABLE through CTRL to LOCKED | EVENTS holds LOCKED and SEARCH only |
| reference_absent_at_reset (test_registers) | reference removed before the release | STATUS.REF_LOST and EVENTS.REF_LOST set |
| every case of test_logic | the controller alone | all pass, with the same total simulated time as before the change |

Before the fix, reset_values read EVENTS 0x08 and power_up read LOCKED, REF_LOST and SEARCH. A separate run from reset at ten reference phases a tenth of a period apart and tank offsets of −5, 0 and +5 band steps showed no ref_lost pulse with the fix.
