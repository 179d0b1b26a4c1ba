# CI over 60 minutes

Two clean-clone rehearsals of CI (`bash .ci/run` in a fresh clone with an empty HOME, on the 8-core machine) overran the 60 minutes that CI must stay under.

1. 80 minutes (4820 s). The loop bench's whole runs, 11 to 12 minutes a corner, ran last and alone, and the faults ran two corners at a time after the spec check. The vco bench's oscillation runs each settled for 32 ns.
2. The spec check alone took 62 minutes (3747 s), and the rehearsal was stopped while the faults ran. The loop bench chose the whole transistor run at ss_hot and ff_cold, whose estimates were 23.3 and 29.2 minutes, under the 30-minute limit of the two-run form. With the other benches running beside them they took 30 and 38 minutes, about 6 ms a time point against the 5 ms that the first loop's runs gave alone.

Cause: the run-length estimate of the loop bench used the time a point takes on an idle machine, and in CI every bench shares the cores.

Fixes:
- Each oscillation run of the vco module settles for 16 ns instead of 32, which the frequency reaches to within 0.5 MHz at every corner. A point whose two window halves still disagree by more than 1 MHz runs again with 48 ns and then 112 ns of settle, and fails after that; the bank-switch test bug, whose bank node settles slowly, needs the longer settle.
- The loop bench estimates a whole run at 6.5 ms a point, so every corner whose whole run would take more than 30 minutes in CI takes the specification's two-run form.

The CI time of the last clean-clone run is printed in the README, section 2.

## Rehearsal after the repairs of design review R12 to R22

3. A clean-clone rehearsal from 03:45 UTC, with three whole transistor locks beside it, took longer than 60 minutes before the loop bench even started: the sign-off starts the benches in the order of their rows, eight at a time, so the vco and model benches and then the 24 single-core pump samples (16 to 21 minutes each under that load) held the slots, and the loop bench, whose rows come last, started after 75 minutes. The model bench at ff_cold was ended by its 40-minute time-out. The new work in each corner's benches adds to the load: the vtune port's two-tone runs (about 10 minutes each under load), the tank's start state, the armed reference delay run and the pump pulse runs.

Changes, not rehearsed yet: the model, loop and vco benches have a 90-minute time-out and the pump, holdover and gate benches a 60-minute one, and `make signoff` runs `signoff run -j 12`, so that single-core samples keep the eight cores busy. Shorter port runs need a phasor over one period, which the spur transform does not take (it asks for two), and were left for the next change.

## Cutting the CPU time

4. The CI run of that revision did not finish within its 120 minutes. Counted from the rehearsal's run folders (the time between each deck and its log), the sign-off asked for about 53 000 core-seconds: the 24 pump samples about 12 000, the model bench about 4 000 a corner and as much again for the filter fault, which reruns it at every corner two at a time, the vco bench about 1 500 a corner and again for the bank-switch fault, and the loop, holdover and gate benches most of the rest. On 8 cores that is about 110 minutes before any wait.

Cause: the oscillation runs (every tuning point of the vco, model, holdover and pump benches) settled for 16 ns, set before the tank started from its start state; the vtune port runs lasted 2.04 us for a phasor transform that asks for two periods of the 1 MHz tone; the pump's spur runs transformed three reference periods; and every gate mismatch sample ran the whole enable sweep, which no row judges under mismatch.

Fixes, each checked at tt against the run before it (`signoff sim signoff/llaclk.toml BENCH --corner tt`, run folders /tmp/base and /tmp/v2, not kept):
- Oscillation runs settle for 8 ns. From the start state the frequency over the 8 ns window is within 0.40 MHz of its value at 92 to 100 ns from 8 ns on (0.18 MHz from 16 ns), for codes 16 at 0.9 V, 0 at 0.4 V and 31 at 1.4 V at tt, ss_hot and ff_cold. The start-state runs keep 16 ns. The vco bench at tt gave the same tune_low (2.2163 GHz), tune_high 2.6560 against 2.6559 GHz, band_overlap 4.721 against 4.713 steps, and its run took 8.5 minutes instead of 16 beside the other runs.
- The port is fitted by least squares over one period of the 1 MHz tone, a quadratic drift and a cosine and sine at each tone, each sample weighed by the time it stands for, so the run lasts 1.04 us. Refitted from the rehearsal's own 2.04 us runs, the first microsecond gives R_in and C within 0.4 % of the old transform at tt and ss_hot and within 1.6 % (R_in) and 0.3 % (C) at ff_cold, and the second microsecond agrees with the first within 1.7 % except R_in at the lower extreme of ff_cold (4.9 %).
- The spur transform takes one reference period after the settling one (its running mean still takes half a period either side). The pump bench at tt, two samples, gave -98.33 dBc worst against -99.48 dBc, and each sample took 6 minutes instead of 11.
- A gate mismatch sample runs the duty deck alone; duty_stretch is the only row that the sign-off judges there (gate_pulse is judged at the three corners). The two samples at tt gave the same duty cycles as before (48.941 and 50.433 %).
- The model bench has 6 jobs and the loop bench 3, because the model bench is rerun by the filter fault with two corners at a time and the loop bench starts last.
- The model bench at tt gave lock_time 23.167 us, bandwidth 1.954 to 2.217 MHz, phase_margin 60.32 to 62.73 deg and jitter 0.5397 ps against 23.163 us, 1.957 to 2.223 MHz, 60.34 to 62.75 deg and 0.5395 ps before, in 13 minutes beside the other runs.

A filter fault for a shorter bench was tried: R2 drawn ten times long (160 kohm) makes the holdover bench's relock_drift 0.5765 % at tt against its 0.5 % limit, too near the limit to stand as a catch at every corner, and R2 a decade short (the planted fault) leaves it at 0.10 %. The filter fault stays on the model bench's bandwidth row.

5. A clean-clone rehearsal of those changes (revision dda1a1b, `signoff run -j 12`, from 08:26 UTC, with the whole transistor lock at tt and, later, two bench runs beside it) ended its spec check after 4587 s (76 minutes), every row met. The loop bench started after 48 minutes, because the sign-off starts the benches in the order of their rows and the pump, holdover and gate samples held the slots, and it then ran for 25 minutes, its runs one after another: the search, the prerun, the block measurements, the four pulse runs beside the settling run, then the ten-cycle prerun and run. For its last 20 minutes the load average was 2 to 9. The rehearsal was stopped 21 minutes into its faults, which rerun the vco and model benches at every corner two at a time.

Changes after it, checked at tt with `signoff sim signoff/llaclk.toml model --corner tt` and `loop --corner tt` (same figures as the rehearsal, /tmp/v3, not kept) and not rehearsed as a whole:
- The loop bench measures its blocks beside its band search, and runs the settling run, the ten-cycle prerun and run, and the pulse runs (two at a time) side by side, with 4 jobs.
- The model bench runs its start-up run, the longest single run, beside the other measurements and the noise runs; only the cold starts wait for it.
- `make signoff` runs `signoff run -j 48`, so that every bench starts at once, and the pump, holdover and gate benches run at nice 10 with a time-out of 120 minutes, so that the chains of the model, loop and vco benches keep the cores and the many short single runs fill what they leave.

## The landed CI at 97 minutes

6. The CI run of revision 9e9235d passed in 5828 s (97 minutes). Counted from the run folders of the clean-clone rehearsal of dda1a1b, each run's share of the cores taken from how many runs stood beside it, the spec check asked for about 32 000 core-seconds: the pump samples about 10 000, the model bench about 8 200 and the loop bench about 7 600 over the three corners, the vco bench 3 300, the holdover and gate benches about 1 500 each. The faults added the vco bench and the model bench at every corner again, about 13 000 more. At about 7.7 busy cores that is 97 minutes.

Cause: the two circuit faults were aimed at the two longest benches, and each bench repeated runs that another run of the same bench or a coarser step would serve.

Fixes, each checked at tt against the run before it (run folders under /tmp/s13 and build/pump, not kept):
- The bank-switch and filter faults run with `--release` alone. CI plants two circuit faults that short benches catch (doc/notes/faults-short-benches.md).
- The model bench runs bands 0, 8, 16, 24 and 31 at 0.4, 0.9 and 1.4 V and the bands within two steps of the nearest one at 0.1 V steps (67 runs at tt instead of 136), and fits the other bands with a parabola in 1/f² against the code at each window point. Refitted to the rehearsal's whole tables, such a parabola through five codes comes within 0.15 MHz of every band at tt and 0.9 MHz at ss_hot and ff_cold, against band steps of 9 to 10 MHz. At tt the bench gave the same lock_time (23.166 us), bandwidth (1.954 to 2.217 MHz), phase_margin (60.32 to 62.73 deg) and jitter (0.5397 ps) as before.
- The loop bench measures the vtune port once, at its own lock point, beside its prerun, instead of at code 16 and three vtune points. At tt model_error_pct was 9.13 against 9.31 and ten_agreement_pct 0.98 against 1.03, with every other figure the same.
- The vco bench no longer measures the vtune port, which no row of it judges; the model bench prints the port at both vtune extremes (port_low_r_kohm and the rest).
- The PFD decks (reset pulse, watchdog, reference delay, pulse gains) take a 5 ps step limit instead of 2 ps. At tt the reset pulse, watchdog delays and reference delay moved by at most 0.13 ps and the pulse gains by 0.1 %, in half the time.
- The pump bench reads the tank frequency from the first balance run of each extreme instead of a run with the pump held off. At tt the armed run read the tank within 0.1 MHz of the held-off one, and two mismatch samples gave the same figures (spur_dbc -98.33 and -101.84 dBc), with two of the eight spur decks of a sample gone (about 69 of 326 core-seconds). A shorter settle before arming was tried and not kept: at 15 and 20 ns the spur moved by 0.7 to 3.2 dB, and at 35 ns it read 1.1 to 2.3 dB lower than at 25 ns, so the 25 ns figure errs high.
- The holdover bench measures its blocks beside its band search, and the holdover and gate benches take two jobs, so that their fault runs at every corner end sooner.
- The loop bench's tuning runs on the loop netlist start the tank from its start state instead of a current kick and last 41 ns instead of 60, counted over the last 25 ns as before. At tt they read 1.1 to 1.4 MHz below the kicked runs, nearer the 140 ns prerun (preset_offset_mhz -1.11 against -1.34), and the bench gave the same rows (phase_error_ps 3.86 against 4.09, model_error_pct 9.25, ten_agreement_pct 0.89, correction_ps 54.62), its run folder taking 1529 run-seconds against 3467 for the run before under a similar load.

7. A clean-clone rehearsal of those changes (revision 3828307, `make signoff` with `-j 48`, from 17:45 UTC) printed CI time: 3703 s (62 minutes). The spec check took 3267 s, every row met at every corner, and the three faults 367 s, all caught. Counted from its run folders the spec check used the eight cores fully throughout; the pump samples, at nice 10, finished their band searches only after the model and vco benches ended, and ran their balance runs in the last 15 minutes. A fault search of up to two ngspice runs ran beside it for its first 8 minutes.

The gate bench then took a 2 ps step limit instead of 1 ps. At tt, ss_hot and ff_cold min_pulse_pct moved by at most 0.08 % of the period (48.99, 47.93 and 48.16 %) and duty_pct by 0.005 %, and its run at tt took 217 run-seconds against about 480 core-seconds before. The gate fault at 2 ps still gave 33.93 % at tt and 18.64 % at ss_hot. The gate bench runs in the spec check and again in the gate fault, so this should take about 3 minutes off CI, which has not been shown by a whole run.

Candidates for the next cut, not tried: a single balance run for the pump's second extreme steered by the first extreme's line (about a quarter of each sample), the vco bench's 0.1 V grid (40 of its 136 runs, used for the slope table and the lock point only), and the ISF run's 200 points a cycle.

8. The CI run of revision 46e093c, the first with the gate bench's 2 ps step, passed in 3292 s (55 minutes), under the 60-minute limit; the cuts listed as candidates in item 7 were not needed for it and stay untried.

9. The drawn tank adds its own configuration, run beside the loop's by `make signoff`: DRC, LVS and extraction take about a minute, and the tank bench runs 32 decks a corner, one a band with the three vtune points in turn (about 530 core-seconds over the three corners on an idle machine). Every loop bench now simulates the extracted vco_core. The clean-clone rehearsal of revision 90ad8cb printed CI time: 3655 s, with three whole transistor lock runs (two ngspice runs each) beside it for its first 20 to 41 minutes; the loop configuration's spec check took 3285 s and its faults 328 s.

10. The CI run of revision f7c1caf with the drawn tank passed in 3944 s (66 minutes). The logic's flow bench, the register cases and the bring-up replay then came in. The flow bench took about 6 minutes on an idle machine with 2 cores, but in the clean-clone rehearsal of revision 3a5614f, started with every other bench, its detailed routing had not finished after 30 minutes and the bench's time-out ended it, so its rows would have failed. The bench now has the 110 minutes of the other chains, and the rehearsal was started again from the next revision.

11. The rehearsal of revision 7ee2de4 (from 05:40 UTC, with a release run of signoff/vco_core.toml at nice 10 beside it for its first 36 minutes) printed CI time: 4440 s (74 minutes). The spec check took 4020 s, every row met at every corner, and the four CI faults 377 s, all caught. The pump's mismatch samples and the holdover bench, at nice 10, ended last, 67 minutes after the start, and the flow bench's flow took 32.6 minutes beside the other benches against about 6 on an idle machine. CI is over its 60 minutes, and the cuts of the sign-off's CPU time are the next change.

## Counting the sign-off's CPU

12. Every bench now prints the core-seconds of its finished child runs as its last stderr line (python/llaclk/bench.py, count_cpu), and `make cpu` (tools/cpu_table.py) tables them by bench, corner and fault from the command logs; .ci/run prints that table after the sign-off. A clean-clone run of revision 9ca9c63 (`bash .ci/run` with an empty HOME, from 08:31 UTC, with single ngspice decks at nice 19 beside it) printed CI time: 4788 s and 30 860 core-seconds, every row met (SIGNOFF PASS for both configurations):

| part | bench | core-s before (9ca9c63) | core-s after (81fcfeb) |
|---|---|---:|---:|
| spec | pump (24 samples) | 8589 | 4762 |
| spec | model | 7680 | 5899 (ss_hot failed) |
| spec | loop | 5192 | 3762 |
| spec | vco | 3351 | 1498 |
| spec | holdover | 1563 | 1201 |
| spec | tank | 1546 | 1044 |
| faults | holdover | 1198 | 1058 |
| spec | flow | 595 | 625 |
| faults | gate | 357 | 328 |
| spec | gate | 353 | 358 |
| faults | logic | 293 | 287 |
| spec | logic | 143 | 149 |
| | total | 30 860 | 20 971 |

The cuts, each checked against the 9ca9c63 run at tt and at the row's worst corner with every row figure within a tenth of its margin:
- pump: vtune is held at the extreme's value through 10 ohm until 6 ns while the spur deck's tank starts, the pump is armed at 8 ns and each spur run lasts 36 ns instead of 53; the extremes are searched from each neighbour band's own mid-window point. ref_spur: tt -97.72 to -96.19 dBc, ff_cold -95.18 to -97.44 dBc (tolerance 5.3 dB). Single ff_cold samples moved up to 5.5 dB lower, because the old 25 ns start had not settled vtune (ff_cold sample 6 read -95.18 after 25 ns free, -97.46 after 45 ns free and -99.67 held).
- vco and tank: the sweeps settle 6 ns and count over 4 ns, twelve points to a deck through alter; the vco bench's 0.1 V grid is gone. tank_device_peak at ff_cold 1.9154 to 1.9153 V (tolerance 3.5 mV), band_overlap at ss_hot 4.203 to 4.215.
- model: the noise runs start beside the port runs once the band search gives the lock point, one deck a band, the grid bands up to 1.1 V and at 1.4 V, noise runs settle 16 ns, the ISF run at 100 steps a cycle with kicks ten cycles apart, the start-up at a 25 ps step with noise every 100 ps. At tt, ss_hot and ff_cold every row figure printed the same within 0.02 (leeson_check ff_cold 4.356 to 4.370 dB, tolerance 0.164).
- loop: two pump pulse cycles counted after the three skipped ones, the loop's own vtune port fitted over one period of 4 MHz (0.29 us run), and the ten-cycle, pulse and settling chains started as soon as their inputs exist.

Tried and dropped: the gate sweep at 10 ps with five bisections (a bisection run's wrdata held three equal time stamps at a PWL breakpoint, which the reader refuses); 16 ns tuning runs in the loop bench (ten_cycle_agreement at ss_hot moved 1.56 against a tolerance of 1.37); a 25 ps settling step in the loop bench (ten_cycle_agreement at ff_cold moved 3.05 against 1.92); the holdover bench's tuning runs at the short timing (the RTL locked on band 18 instead of 17 at tt); coarser pump spur steps (the tank moved 3.5 to 8.4 MHz off 24 times the reference).

13. The clean-clone run of the merged revision 81fcfeb (from 12:43 UTC, nothing beside it) used 20 971 core-seconds and finished its sign-off after 47 minutes, and FAILED: the model bench at ss_hot stopped with "the amplitude has not settled by the end of the run". The start-up noise had been drawn without a seed outside mismatch samples, so its start-up time changed from run to run; the merge gave it a fixed seed (blocks.NOISE_SEED = 1) together with the coarser 100 ps noise, and that draw was not run at ss_hot before the rehearsal. At ss_hot the start-up took 1.21 us of the 1.5 us run in the run before. Every other row was met at every corner. Open: rerun the start-up at ss_hot with the fixed draw and lengthen the run or keep the 50 ps noise where it does not settle, then the next cuts (the model's and holdover's port runs at 4 MHz, the pump's tuning runs through the point decks, the start state) to bring the sign-off from about 21 000 to 14 000 core-seconds.

## Second round of cuts

14. The start-up deck at ss_hot ran again with the corner files of the 81fcfeb rehearsal. With the seeded draw the tank grows from about 0.85 us and its swing still rose by 3 % over 1.4 to 1.5 us, so the run now lasts 1.8 us, and its noise current is written from 0.3 to 1.0 us only, where the tank starts at every corner (0.40 us at ff_cold, 0.60 at tt, 0.85 at ss_hot), because every corner of the noise source is a breakpoint. startup_us read 0.802, 1.242 and 0.530 us at tt, ss_hot and ff_cold, against 0.798, 1.210 and 0.529 us in the 9ca9c63 run, whose unseeded draw and 50 ps noise started the ss_hot tank earlier. The window was set from the three sign-off corners only. At the ss_cold crossing the start-up took 1.139 us on the extracted tank, so its growth may begin after 1.0 us, where no noise is written, and `make crossings` must show whether the window still holds there.

The second round of cuts, each checked with `signoff sim` of its bench at tt and at the row's worst corner against the 9ca9c63 run, every row within a tenth of its margin:
- vtune port: every bench fits it at 4 and 12 MHz over 0.29 us instead of 1 and 3 MHz over 1.04 us, as the loop bench already did, and the holdover bench at 8 and 24 MHz over 0.17 us. phase_margin at ss_hot read 56.57° against 56.34° (tolerance 0.63°), bandwidth at ff_cold 1.672 against 1.675 MHz (0.0475), relock_drift at ss_hot 0.2260 against 0.2251 % (0.0275).
- model: band points counted over 6 ns, the grid bands swept from 0.5 to 1.1 V, noise oscillations settled for 12 ns with the kick run kept at 16 ns, and the divider edge run saved from 18 to 25 ns. leeson_check at ff_cold 4.361 against 4.356 dB (tolerance 0.164), lock_time at ss_hot 23.670 against 23.635 us.
- pump: the band search and the neighbour lock points run through the vco module's point decks at the sweep timing, aimed 0.8 MHz above the target because the spur deck's tank runs 0.2 to 1.25 MHz below the vco module's at the same vtune, and the second extreme is balanced in one run when that run lies within 4 ps of balance on the first extreme's line, its figures carried along that line. The carried figure is only as good as the run is close: against two runs the high extreme's spur moved by -0.45 to +0.85 dB at tt and -3.7 to +2.6 dB at ff_cold. The worst sample read -96.78, -98.81 and -95.69 dBc at tt, ff_cold and ss_hot (tolerance 5.3 to 5.6 dB).
- loop: the band search starts from band 17 and a second probe where the first is far (6, 7 and 7 tuning runs at tt, ss_hot and ff_cold instead of 9, 8 and 7), and each pump pulse run ends 3 ns after its sixth reference edge. Every row figure printed the same as before.
- vco and tank: the sweeps count over 3 ns instead of 4, within 0.07 MHz of the 4 ns count at ss_hot and ff_cold.

Tried and dropped: the start state found in two runs of 16 ns from the resting tail gate (in the rehearsal of item 15 the model bench at ff_cold left the band search's low extreme on code 23 at 0.729 V instead of code 24 at 0.592 V, and bandwidth_low read 2.138 against 1.823 MHz); a 5 ns sweep settle (window halves 0.49 MHz apart at ss_hot); the model's band window at 4 or 5 ns (the ff_cold noise lock point moved a band); the ISF kick run at 12 ns (leeson_check at tt 2.482 to 2.592 dB); the pump pulse runs at a 10 ps step (icp_up and icp_dn -0.7 and -1.1 %); one balance run for the second pump extreme at the former 18 ps shift (the high figure moved by up to 16.5 dB in a replay of the 81fcfeb runs).

15. The clean-clone rehearsal of revision b2c868d (from 17:35 UTC, nothing beside it) printed CI time: 2680 s and 20 328 core-seconds, SIGNOFF PASS for both configurations (spec check 2417 s, faults 210 s). The benches that no cut touched took more core-seconds than in the 81fcfeb run (flow 711 against 625, gate 135 to 139 against 110 to 113 a corner, logic 186 against 149), and in single bench runs beside others the same unchanged deck took up to 45 % more from one run to the next, so core-seconds on this machine compare only within one run. Copies of one 6-second ngspice deck run 1, 8, 32 and 64 at a time took 6.6, 6.3, 5.9 and 6.8 core-seconds each, so the sign-off's many runs at once do not cost CPU by themselves. The pump samples at nice 10 ended last, 2310 s after the start, with the holdover bench. In that rehearsal the two-run start state moved the model's low extreme at ff_cold (item 14), and it was taken out again.

16. The clean-clone rehearsal of revision ef88e79, the cuts of item 14 with the three-run start state (from 18:32 UTC, nothing beside it), printed CI time: 2459 s (41 minutes) and 18 627 core-seconds, SIGNOFF PASS for both configurations (spec check 2179 s, every row met at every corner, faults 233 s, all caught). Against the 9ca9c63 run, every row's figure at every corner lies within a tenth of its margin; the nearest are vco_gate_peak and tank_device_peak at ss_hot (1.8051 against 1.7976 V, 0.49 of the tolerance), ref_spur at ff_cold (-97.49 against -95.18 dBc, 0.43) and phase_margin at ss_hot (56.57 against 56.34°, 0.36). The table gives the core-seconds of the three clean-clone runs by bench.

| part | bench | 9ca9c63 | 81fcfeb | ef88e79 |
|---|---|---:|---:|---:|
| spec | model | 7680 | 5899 (ss_hot failed) | 4752 |
| spec | pump (24 samples) | 8589 | 4762 | 4034 |
| spec | loop | 5192 | 3762 | 3724 |
| spec | vco | 3351 | 1498 | 1496 |
| spec | tank | 1546 | 1044 | 1030 |
| spec | holdover | 1563 | 1201 | 861 |
| faults | holdover | 1198 | 1058 | 779 |
| spec | flow | 595 | 625 | 653 |
| spec | gate | 353 | 358 | 404 |
| faults | gate | 357 | 328 | 399 |
| faults | logic | 293 | 287 | 331 |
| spec | logic | 143 | 149 | 164 |
| | total | 30 860 | 20 971 | 18 627 |

The flow, gate and logic benches did not change between the three runs and took up to 15 % more core-seconds in the last, so part of each cut is hidden by the machine's own spread. The spec check kept the eight cores busy to its end: the vco bench ended 1114 s after the start, the model and loop benches 1395 to 1872 s, the gate bench 1838 s, and the pump samples and the holdover bench, at nice 10, 2030 to 2100 s. CI is under its 60 minutes but not yet under the 30 aimed at, which needs about 12 000 core-seconds in the spec check at this machine's speed. The largest shares left, from the bench runs of item 14 at tt: the model's start-up (about 265 core-seconds a corner), band grid (150), ISF run (115) and port (110); the loop bench's tuning runs (160), settling run (190), pulse runs (143, two thirds of it the disabled vco level that each pulse deck carries) and ten-cycle runs (116 and a prerun of 82); the pump's balance runs (54 a sample) and the start state, found again by every bench at every corner and by each pump sample in three runs (27 to 38 core-seconds each time); and the vco and tank benches' sweeps, which each run every band at three vtune points of the same extracted tank, one in each configuration.

## Third round of cuts

17. The third round cut every bench but the flow and logic benches. Each cut was run with `signoff sim` at tt and at the corner where its rows are worst, against runs of revision df9fc30 made the same way (the extracted tank where the worktree held its layout), and every row stayed within a tenth of its margin of the 9ca9c63 run.
- Start state: the run from rest starts the tank at mid-supply, so its tail gate offset overstated the correction several times and run 1 never confirmed. Its correction is now scaled and shifted (vco.REST_GATE_GAIN and the constants beside it) onto the state that three runs confirmed in the ef88e79 rehearsal, within 0.02 mV of its gate and 0.4 mV of its common mode, and run 1 confirms it with the same test. A start state took 19 to 24 core-seconds instead of 30 to 48, and 40 of the 42 in a sign-off lose a run. The model bench at ff_cold kept its low extreme on code 24 at 0.5919 V and bandwidth_low at 1.823 MHz. The holdover bench at ff_cold and 125 °C, which had confirmed in two runs before, starts 0.35 mV and 3.6 mV lower, and its RTL locked on band 23 instead of 22, whose frequency at 0.9 V lies 0.3 MHz under 2.40 GHz: ref_loss_drift read 0.1223 against 0.1366 % and relock_drift 0.1895 against 0.2075 %.
- Model start-up: the run pauses where tp first passes 1.0 V and ends 0.7 µs later, 1.8 µs at the latest. The deck took 82 371, 93 322 and 62 943 time points at tt, ss_hot and ff_cold against 100 324, 93 662 and 116 028, and startup_us read 0.802, 1.238 and 0.530 µs against 0.802, 1.242 and 0.530 µs. The tt and ss_hot runs follow the full runs point for point to their end. The ff_cold run resumed with fewer points in the noise window and leaves the full run 17 ns after its pause, once the tank has grown.
- Model port at 6 and 18 MHz over 0.21 µs: phase_margin at ss_hot read 56.75° against 56.57° (0.65 of its tolerance from 9ca9c63), bandwidth moved by 0.002 MHz at most.
- Model noise: the three push runs and the two rail steps run as five transients of one deck.
- Loop pulse runs: each deck holds the disabled core's varactor side, taken from the vco_core of the netlist under test with its other nets grounded, in place of the whole vco level. The four decks took 58, 66 and 84 core-seconds at tt, ss_hot and ff_cold against 123, 198 and 168, and the UP and DN gains moved by 0.09 % at most.
- Loop port at 8 and 24 MHz: C read 1.1 to 2.2 % lower and R_in 0.5 % lower, and ten_cycle_agreement moved by +0.09, +0.10 and +0.20 at tt, ss_hot and ff_cold (with the pulse runs above).
- Pump: the band search starts from the corner's usual band with both neighbours in its first deck, so that a sample tunes in two decks of 3 and 4 points instead of four of 8 or 9, with the same lock points. The worst sample's spur moved by 0.07 dB at most in two samples at each corner.
- Tank bench: a 2.5 ns count with the 6 ns settle, in one deck for each job. span_steps read 4.688, 4.218 and 5.225 against 4.686, 4.215 and 5.243, no point ran again, and the bench took 780 core-seconds over the three corners against 910.
- Holdover: the band search starts from the process's lock band at 125 °C, and the points of each search step run in one deck for each job (11 runs in 6 decks instead of 12 to 13 in 9 to 10), which gives the same tuning rows. The vtune port is fitted at 16 and 48 MHz in a run of 103.5 ns: drift_pct rose by 0.0035 to 0.0040 % and relock_drift_pct by 0.0006 to 0.0012 %.
- Gate: the sweep and bisection runs step at 3 ps instead of 2 (the duty run stays at 2 ps). Every pulse of a sweep deck at tt read within 0.011 % of the period of the 2 ps run, and the corner runs took about 90 core-seconds against 130.

18. Tried and dropped in the third round: the loop's preruns and ten cycles from the start state with the divider released at 20 ns (at ss_hot the first clk_div edge came half a tank period late and the bench stopped); the armed reference delay in place of the loop bench's release run (the ss_hot pulse gains moved by -1.75 and +1.9 %); the model port at 8 and 24 MHz (phase_margin at ss_hot 56.93°, 0.93 of its tolerance); an earlier pump spur window (every extreme read 0.9 to 3.6 dB higher) and a one-period transform (ill-conditioned against the drift); a tank settle under 6 ns (the window halves parted by 1.12 to 1.6 times the check at ss_hot); dropping the holdover lock point's refining pair (ref_loss_drift at ff_cold 0.1146 against 0.1366 %) or measuring its lower neighbour band by extrapolation (band 23 at ff_cold); a start-state common mode aimed at each run's own settled value (frequencies moved by -0.06 to -0.10 MHz at ff_cold). Three cuts were run and kept out: the pump's first extreme in one deck whose second transient the control block places from its own sum of the first run's charge (about 5 core-seconds a sample, from a second copy of the bench's charge sum in the control language); the tank bench at the window's two ends only, and the vco bench at the two ends and the power point, which gave the same figures in every stored sweep, because each narrows the points over which a row takes its figure.

Left: the loop bench runs the release, reset-pulse and watchdog runs that the model's pump event timing reads (model.Loop uses reset_pulse and the watchdog delays at every pump event), so they stay until that model is split; blocks.release and the four watchdog runs could share decks, the preset run could end sooner, and the leakage runs could share one deck.

19. The clean-clone rehearsal of revision a042fb5, which holds every cut of item 17 (from 23:56 UTC, nothing beside it), printed CI time: 2387 s (40 minutes) and 18 039 core-seconds, SIGNOFF PASS for both configurations (spec check 2154 s, every row met at every corner, faults 177 s, all caught). Against the 9ca9c63 run every row's figure at every corner lies within a tenth of its margin. The nearest are phase_margin at ss_hot (56.75 against 56.34°, 0.65 of the tolerance), relock_drift at ff_cold (0.1901 against 0.2070 %, 0.58, where the holdover RTL now locks on band 23), vco_gate_peak and tank_device_peak at ss_hot (0.49, unchanged from item 16) and ref_spur at ff_cold (-97.64 against -95.18 dBc, 0.46). The table adds this run to that of item 16.

| part | bench | 9ca9c63 | 81fcfeb | ef88e79 | a042fb5 |
|---|---|---:|---:|---:|---:|
| spec | model | 7680 | 5899 (ss_hot failed) | 4752 | 5007 |
| spec | pump (24 samples) | 8589 | 4762 | 4034 | 3653 |
| spec | loop | 5192 | 3762 | 3724 | 3539 |
| spec | vco | 3351 | 1498 | 1496 | 1619 |
| spec | tank | 1546 | 1044 | 1030 | 1025 |
| spec | holdover | 1563 | 1201 | 861 | 785 |
| faults | holdover | 1198 | 1058 | 779 | 616 |
| spec | flow | 595 | 625 | 653 | 743 |
| spec | gate | 353 | 358 | 404 | 329 |
| faults | gate | 357 | 328 | 399 | 256 |
| faults | logic | 293 | 287 | 331 | 285 |
| spec | logic | 143 | 149 | 164 | 182 |
| | total | 30 860 | 20 971 | 18 627 | 18 039 |

The flow bench and the logic bench's spec run did not change and took 14 and 11 % more core-seconds than in the ef88e79 run, and the vco and tank benches, whose only changes cut runs, took as much as before or more, so this machine ran slower per core-second in this rehearsal, and the cuts show only within it. The bench runs of item 17, each against a run of df9fc30 made beside it, gave the savings by part: about 10 core-seconds a start state, 50 to 200 for the model's start-up a corner, 65 to 130 for the loop's pulse decks a corner, 13 a pump sample, 40 a gate corner run. The model bench at ff_cold of revision b868f73 (the same decks and figures as in this rehearsal), run with `signoff sim` beside the holdover and pump benches for its first five minutes and then alone, took 1246 core-seconds in 334 s against 1814 core-seconds in the rehearsal, so a core of this machine does about a third less work when all eight are busy, and the copies of one short deck in item 15 did not show it. CI is still over the 30 minutes aimed at. At this rehearsal's 18 039 core-seconds, counted with every core busy, it would take about 150 minutes on 2 cores at the same speed a core, over the 120 that CI must stay under there; CI has not been run on a 2-core machine. This is the third recorded round of cuts (items 12, 14 and 17). What is left at this machine's speed: the model bench (start-up at ss_hot, noise and ISF runs, the band grid), the loop bench's settling, tuning, prerun and ten-cycle runs, the pump's three balance runs a sample, and the vco and tank benches' sweeps.

20. The clean-clone rehearsal of revision 8f602bc (from 09:26 UTC, nothing beside it), in which ENABLE low holds the logic's clk_div domain in reset and the logic bench holds two more cases, printed CI time: 2573 s (43 minutes) and 19 659 core-seconds, SIGNOFF PASS for both configurations (spec check 2342 s, faults 189 s, all caught). The README's results tables from it differ from those of the a042fb5 rehearsal in the flow rows alone. Its core-seconds by bench, to set beside the a042fb5 column above, were: model 4933, pump 4763, loop 3858, vco 1595, tank 1029, holdover 914, faults holdover 684, flow 800, gate 297, faults gate 263, faults logic 333 and logic 190. The pump bench, whose code did not change, took 1110 core-seconds more, and the logic bench's runs 56 more with the two cases and the plant's watch of en during bus accesses.
