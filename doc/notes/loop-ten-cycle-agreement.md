# Ten transistor cycles against the model

The loop bench runs ten reference cycles of the whole transistor loop, started in lock with the reference 100 ps ahead at the detector, and the model over the same ten cycles from the run's own state. The row ten_cycle_agreement holds the largest difference between the two error sequences to 20 % of the model's own ten-cycle correction (its first error less its tenth). Taken on the first error instead, a loop gain off by half would pass.

## 1 How the model is started

The model is given the following from the ten-cycle run and its prerun, as the loop bench measures them.

| quantity | source |
|---|---|
| filter state | pump output, C1 top plate and the mean of the four varactor gates, averaged over whole tank cycles within 1 ns of 2.5 ns before the first reference edge at the detector |
| first error | the first clk_div edge less the first reference edge at the detector |
| divider first-edge delay | how much later the first clk_div edge after div_rst comes than the later ones, each timed from the tank crossing before it |
| frequency offset | the prerun's tank frequency over its last 50 ns less the tuning table at the gates' mean over the same cycles |
| static phase offset | static_phase_ps of the settling run |
| pump currents | charge per cycle of the PFD, pump and filter (disabled VCO on vtune) at detector errors of 50 and 100 ps either way, in place of the DC currents of the pump curve |

The model's own static offset (pump mismatch over the reset pulse) comes from a 3 us run from zero error. The first edge is placed at the run's distance from its static offset, so only the dynamics are compared. Each run writes ten.csv with both error sequences.

## 2 Cause of the first miss

Run on the schematic, `signoff sim signoff/llaclk.toml loop --corner tt` (before this change, Sparse solver), gave a first error of 96.39 ps and a tenth of 46.84 ps, a correction of 49.55 ps. The model started with every filter node at the ten-cycle vtune, with that run's block measurements, corrects 43.6 ps, and the transistor errors run up to 13 ps below it, 30.1 % of its correction (attempt 1 in section 4). Three effects in the run, none of them loop gain, account for the difference.

1. The tank's start pulls the varactor gates below vtune through the coupling MIMs, and C1 recharges them through R2, R3 and the feeds for hundreds of nanoseconds (a time constant near 55 ns at tt). At the first compared edge, 61 ns into the run, the C1 top plate sat about 29 mV above the gates, which kept about 1 uA flowing into the port through the ten cycles. With the pump disarmed (prerun at the ten-cycle vtune) the tank ran 3.1 MHz fast between 10 and 20 ns and still 0.9 MHz fast between 60 and 70 ns, falling to -0.25 MHz by 140 ns, which alone moved the clk_div edges by -3.7, -2.6, -1.7, -1.0 and -0.3 ps over the first five cycles. The prerun's mean offset over 90 to 140 ns (-0.025 MHz) hides that drift.
2. The divider's first edge after div_rst comes 5.7 ps later (at tt) than its later edges, timed from the tank crossing that triggers each edge (364.9 against 359.2 ps). The first error therefore holds 5.7 ps that the loop never has to correct, and the second error drops by that much on its own.
3. The reference reaches the detector 4.6 ps later than the bench places it, which is why the first error is 96.4 and not 100 ps. Raising arm lengthens the PFD's reference delay line by 4.1 ps (0.8600 ns with arm low, 0.8641 ns with arm high, ref_in to ref_delayed in the same run), and the blocks bench measures that delay with arm low; the 50 ohm source against the ref_in pin adds 0.5 ps. The first clk_div edge comes 0.9 ps later than in the prerun. The error is taken at the detector, so this shift does not enter the comparison.

With the tank's own drift taken out (each clk_div interval of the ten-cycle run less the same interval of the prerun, and the divider's first-edge delay removed), the transistor tank's phase moved by -1.4, -2.6, -3.5, -4.2, -4.7, -5.1 and -5.3 ps in the first seven cycles, against -1.4, -2.7, -3.7, -4.5, -5.1, -5.5 and -5.8 ps from the model with the tt parameters recorded in tests/cases. The loop gain itself agrees within about 10 %.

## 3 Fix

The model now starts from the run's own filter state and is told the divider's first-edge delay (section 1), and the frequency offset is taken against the gates' voltage rather than the vtune preset. The reference delay measured with arm low is left for the blocks bench; the ten-cycle run prints the delay it sees (ten_reference_delay_ns), the placement slip at ref_in (ten_reference_slip_ps) and the shift of the first feedback edge from the prerun's (ten_feedback_shift_ps).

## 4 Attempts

Each attempt is listed below with the run that gave its transistor errors and the model form it was held against. Attempts 1 and 2 were computed after the run from its saved waveforms, with the model of that revision (vtune port as C3 alone) and the run's own block measurements. Attempt 3 onwards are loop bench runs with the fix, taken while the tank, the filter and the pump current were still being changed, with the model that has the port's R_in in series with R3.

| attempt | run (schematic) | model start | first error (ps) | transistor correction (ps) | model correction (ps) | agreement (%) |
|---|---|---|---|---|---|---|
| 1 | tt, Sparse, loop bench before the fix | every node at the ten-cycle vtune | 96.39 | 49.55 | 43.63 | 30.1 |
| 2 | tt, the same ten-cycle deck rerun with KLU and the filter nodes saved | the run's filter state, no divider delay | 125.07 | 27.34 | 19.50 | 40.2 |
| 2 | same | the run's filter state and the divider's first-edge delay (5.61 ps) | 125.07 | 27.34 | 23.08 | 18.5 |
| 3 | `signoff sim signoff/llaclk.toml loop --corner tt --out build/ten/loop_tt1`, 01:30 to 02:02 UTC | as section 1 | 96.32 | 54.25 | 52.62 | 3.09 |
| 3 | `signoff sim signoff/llaclk.toml loop --corner ss_hot --out build/ten/loop_ss_hot`, 02:08 to 02:30 UTC | as section 1 | 95.43 | 57.23 | 46.56 | 22.92 |

The ff_cold run of attempt 3 (`--corner ff_cold --out build/ten/loop_ff_cold`, 02:08 to 02:25 UTC) stopped in the block measurements, where the vtune port fit came 2.0 % off at 1 MHz (R 2542 ohm, C 1.368 pF), so it gave no figure.

## 5 Still missed at ss_hot

At ss_hot the transistor errors pull away from the model from the third cycle on and end 10.7 ps below it. The divider's first edge is 7.75 ps late there, and the reference delay grows by 5.2 ps with arm high (1.1438 against 1.1386 ns). Both are taken into account. Two replays of the same run, computed after it from its saved waveforms, narrow the cause down.

1. Filter state every cycle, averaged over whole tank cycles 5 ns after each reference edge. Over eight cycles the C1 top plate fell by 1.82 mV in the transistor run and by 1.44 mV in the model, and the varactor gates rose by 4.0 mV against 8.3 mV. Counted on the model's capacitances, the run removed about 104 fC from the filter against the model's 71 fC. The gates recover from the tank's start more slowly than the model's C3 behind R3 and R_in (3.69 kohm, 1.87 pF at 0.9 V from the port measurement), which keeps the pump output lower and draws more charge from C1 through R2.
2. Tuning slope. With the table's 80.3 MHz/V the replay gives 22.9 %. A slope of 90 MHz/V gives 12.6 % and 100 MHz/V gives 5.6 %, while the prerun's own frequency against the gates' voltage falls at only 67.8 MHz/V. A gain error alone would therefore have to be a fast one, which the slow prerun cannot show.

The port measured with the tank running, the varactor gates' slow recovery (its time constant near 55 ns is set by the feeds and the gates, not by R_in and C3 alone) and the pump's charge per pulse at ss_hot are the candidates left. None of them was settled by a run here.
