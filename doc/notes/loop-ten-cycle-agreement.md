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

The pump's charge per cycle in lock is larger than its DC currents give, by 24 % for UP at ss_hot (section 5). The loop bench therefore runs the transistor PFD, pump and filter with the disabled VCO on vtune at detector errors of 50 and 100 ps either way, beside the transistor runs, and gives the model the slopes of charge per cycle against error as icp_up and icp_dn for the ten cycles. It prints them as ten_icp_up_ua and ten_icp_dn_ua. The model's other rows keep the DC currents of the pump curve.

## 4 Attempts

Each attempt is listed below with the run that gave its transistor errors and the model form it was held against. Attempts 1 and 2 were computed after the run from its saved waveforms, with the model of that revision (vtune port as C3 alone) and the run's own block measurements. Attempts 3 and 6 are loop bench runs with the fix, attempt 3 taken while the tank, the filter and the pump current were still being changed, with the model that has the port's R_in in series with R3. Attempts 4, 5 and 7 were computed after the runs of attempt 3 from their saved waveforms, with that model and the pump currents named.

| attempt | run (schematic) | model start | first error (ps) | transistor correction (ps) | model correction (ps) | agreement (%) |
|---|---|---|---|---|---|---|
| 1 | tt, Sparse, loop bench before the fix | every node at the ten-cycle vtune | 96.39 | 49.55 | 43.63 | 30.1 |
| 2 | tt, the same ten-cycle deck rerun with KLU and the filter nodes saved | the run's filter state, no divider delay | 125.07 | 27.34 | 19.50 | 40.2 |
| 2 | same | the run's filter state and the divider's first-edge delay (5.61 ps) | 125.07 | 27.34 | 23.08 | 18.5 |
| 3 | `signoff sim signoff/llaclk.toml loop --corner tt --out build/ten/loop_tt1`, 01:30 to 02:02 UTC | as section 1 | 96.32 | 54.25 | 52.62 | 3.09 |
| 3 | `signoff sim signoff/llaclk.toml loop --corner ss_hot --out build/ten/loop_ss_hot`, 02:08 to 02:30 UTC | as section 1 | 95.43 | 57.23 | 46.56 | 22.92 |
| 4 | the ss_hot run of attempt 3, replayed from its saved waveforms | as section 1, pump currents 1.32 times the DC ones, the ratio counted on that run's own filter (a check of the cause, not a fix) | 95.43 | 57.23 | 56.98 | 2.41 |
| 4 | the tt run of attempt 3, replayed the same way | as section 1, pump currents 1.10 times the DC ones, counted the same way | 96.32 | 54.25 | 56.26 | 3.57 |
| 5 | the ss_hot run of attempt 3, replayed from its saved waveforms | as section 1, UP current 182.5 uA from an ad hoc pulse run at ss_hot (errors of 53.5 and 103.5 ps) on the cells of this revision, in place of 149.4 uA | 95.43 | 57.23 | 53.87 | 6.25 |
| 6 | `signoff sim signoff/llaclk.toml loop --corner ss_hot --out build/ten2/loop_ss_hot_2`, 03:10 to 03:39 UTC | as section 1 with the pump currents of the loop bench's pulse runs, 185.4 uA UP and 168.1 uA DN (DC 149.2 and 149.6 uA) | 95.43 | 57.23 | 53.18 | 7.63 |
| 7 | the tt run of attempt 3, replayed from its saved waveforms | as section 1 with the pump currents of blocks.pump_pulse at tt on the cells of this revision, run on their own, 194.7 uA UP and 189.1 uA DN (DC 185.9 and 186.2 uA) | 96.32 | 54.25 | 54.25 | 0.82 |

The ff_cold run of attempt 3 (`--corner ff_cold --out build/ten/loop_ff_cold`, 02:08 to 02:25 UTC) stopped in the block measurements, where the vtune port fit came 2.0 % off at 1 MHz (R 2542 ohm, C 1.368 pF), so it gave no figure.

## 5 Cause at ss_hot

At ss_hot the transistor errors pull away from the model from the third cycle on and, before the fix, ended 10.7 ps below it. The divider's first edge is 7.75 ps late there, and the reference delay grows by 5.2 ps with arm high (1.1438 against 1.1386 ns). Both are taken into account. The cause is the pump's charge per cycle in lock, which the DC currents of the pump curve understate.

The filter and the vtune port are not the cause. With the pump disarmed (the prerun at the ten-cycle vtune of the ss_hot run of attempt 3) the filter's total charge, counted on C2, C1 and the port's C3 at the node voltages averaged over whole tank cycles, stays within 0.3 fC a cycle while the gates recover by 48 mV, and the model's filter started from that run's nodes at 20 ns follows its pump output, C1 top plate and gate voltage within 0.3 mV up to 130 ns. The gates' recovery, with its time constant near 55 ns, is therefore the filter's own R2 (C2 + C3) mode, which the model holds. The earlier replay found the varactor gates rising 4.0 mV against the model's 8.3 mV over eight cycles, with 104 fC taken from the filter against 71 fC, and the same count explains it.

The charge taken out of the filter per cycle, counted the same way over each reference period in the ten-cycle runs of attempt 3, follows the detector error closely. The next table gives the slope of that charge against the error next to the DC current.

| corner | charge per cycle, first and ninth (fC) | slope against the error (uA) | DC current at 0.9 V (uA) | ratio |
|---|---|---|---|---|
| tt | 19.78, 9.51 | 204.7 | 186.1 | 1.10 |
| ss_hot | 19.61, 9.06 | 197.6 | 149.4 | 1.32 |

The pump goes on drawing current after each short pulse. In a pulse run at ss_hot (PFD, pump and filter with a probe at the pump output, clk_div 153.5 ps behind the reference at the detector, no VCO on vtune) the sink drew 118 to 150 uA for about 200 ps and then 0.7 uA, which decays over the rest of the cycle and carried 3.3 fC of the cycle's 25.6 fC. With the disabled VCO on vtune, as the loop bench now runs it (attempt 6), the charge per cycle rises by 185.4 uA per unit of detector error for UP between 48.3 and 98.3 ps, 24 % above the DC current, and by 168.1 uA for DN, 12 % above it. Where inside the pump the tail comes from was not traced. The dummy node's offset from out, described in the note Charge sharing grows at the ends of the output range, is one candidate.

Counted on the run's own filter the ratio is 1.32, and the ad hoc pulse run at the corner gives 1.22. The two charges agree within 0.6 fC a cycle over the ten cycles' errors of 43 to 95 ps, and their slopes differ because the pulse run's charge holds a larger part that does not scale with the error (1.8 fC against 0.65 fC). The ten transistor cycles of attempt 6 are those of attempt 3 (the same errors to 0.01 ps). With the DC currents its model gives 22.92 % again, computed after the run from its saved waveforms, and with the pulse runs' currents 7.63 %. At tt the same count gives a ratio of 1.10, and the pulse runs give 194.7 uA for UP and 189.1 uA for DN, 5 % and 2 % above the DC currents. With those the tt run of attempt 3 comes to 0.82 % (attempt 7). No loop bench run at tt or ff_cold has been made with the fix.

The tuning slope is not the cause. The prerun's frequency against the gates' voltage falls at 67.8 MHz/V against the table's 80.3 MHz/V at ss_hot, which would slow the transistor loop, not speed it up.

The model's bandwidth, phase margin, lock time and jitter rows still take the DC currents. A pump gain in lock 24 % above them at ss_hot raises the loop gain there, which no run here has judged.

## 6 Effect on the loop rows

The model's bandwidth and phase margin were computed again with the pulse runs' currents in place of the DC ones, from the block measurements of the model bench runs at ss_hot and tt of this revision's circuits (`signoff sim signoff/llaclk.toml model --corner ss_hot` and `--corner tt`), with model.bandwidth_hz and model.phase_margin_deg at both vtune extremes. The next table gives the figures (model, schematic blocks).

| corner | extreme | DC currents | currents of the pulse runs |
|---|---|---|---|
| ss_hot | low (code 12, 0.594 V) | 2.18 MHz, 59.2 deg | 2.56 MHz, 56.6 deg |
| ss_hot | high (code 11, 0.766 V) | 2.37 MHz, 56.9 deg | 2.75 MHz, 54.0 deg |
| tt | low (code 18, 0.553 V) | 1.96 MHz, 62.7 deg | 2.02 MHz, 62.5 deg |
| tt | high (code 16, 0.865 V) | 2.22 MHz, 60.3 deg | 2.29 MHz, 60.0 deg |

The pulse runs take the charge slope between errors of 50 and 100 ps. At the balance point, where the loop locks, the charge per cycle rises faster with the error, and with that slope bandwidth fails at ss_hot at both vtune extremes and phase_margin fails at its upper extreme. The model bench still judges the rows with the DC currents; taking the loop gain from the pulse runs, and tracing the pump's tail, is the next change to the loop.

The same count was made later for all three corners from one clean-clone rehearsal of CI (its model bench's measurements.json and the pulse currents that its loop bench printed as ten_icp_up_ua and ten_icp_dn_ua, with a short script run by hand after it, not kept):

| corner | extreme | DC currents | currents of the pulse runs |
|---|---|---|---|
| tt | low (code 18, 0.556 V) | 1.95 MHz, 62.7 deg | 2.03 MHz, 62.4 deg (195.6 / 190.1 uA) |
| tt | high (code 16, 0.868 V) | 2.22 MHz, 60.3 deg | 2.30 MHz, 59.9 deg |
| ss_hot | low (code 12, 0.597 V) | 2.18 MHz, 59.2 deg | 2.55 MHz, 56.5 deg (185.4 / 168.1 uA) |
| ss_hot | high (code 11, 0.769 V) | 2.37 MHz, 56.9 deg | 2.75 MHz, 54.0 deg |
| ff_cold | low (code 23, 0.603 V) | 1.92 MHz, 63.1 deg | 1.80 MHz, 63.3 deg (214.6 / 221.8 uA) |
| ff_cold | high (code 21, 0.892 V) | 1.98 MHz, 62.1 deg | 1.85 MHz, 62.3 deg |

At ff_cold the charge per cycle in lock is 4 to 8 % below the DC current, so only ss_hot comes under the 55 deg target.
