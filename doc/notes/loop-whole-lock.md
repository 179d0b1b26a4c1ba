# Whole transistor lock outside CI

The loop bench takes the two-run form at every corner, so the loop with every analog block as transistors is never seen locking from its preset in CI. `make lock-whole CORNER=<corner>` runs that lock at one corner through the sign-off configuration tests/whole/whole.toml, which includes signoff/llaclk.toml and adds the bench whole (`python3 benches/loop.py whole`). The corner, the models and the netlist are therefore those of the sign-off. The run goes to build/whole/<corner> unless WHOLE names another folder.

## 1 Run

The bench finds the lock point on the loop netlist, runs the prerun and the block measurements as the loop bench does, and computes the model's response to the 1 ns phase step. The transistor run then lasts the model's settling time to 5 ps times 1.3, plus 20 reference cycles (run_us). It prints the figures in the next table and writes lock.csv (time, transistor error and model error per reference cycle) and vtune.csv.

| figure | meaning |
|---|---|
| correction_ps | first error less the tenth, sign of the first error |
| cycle_count | least and most VCO cycles in a clk_div period over the first ten |
| phase_error_ps | largest error over the last 20 cycles |
| static_phase_ps | mean error over the last 20 cycles |
| model_error_pct | largest difference from the model, in percent of the 1 ns step |
| model_settle_us, settle_us | time to stay within 5 ps of the final value, model and transistors |
| wall_minutes, points, point_ms | wall time of the ngspice run, its accepted time points, and the time a point took |

A transistor error that never settles to 5 ps is a failure: the bench prints every other figure, names the failure and exits with 1. The wall time is a record and never a limit. LLACLK_WHOLE_US shortens the run for a check of the bench alone, and no figure of such a run stands for the lock.

## 2 Check run

`make lock-whole CORNER=tt WHOLE=build/ten/whole LLACLK_WHOLE_US=0.5` (schematic, 01:32 to 02:02 UTC, while the tank, filter and pump were still being changed) ran the whole loop for 0.5 us of the 3.229 us that the model asks for. It wrote lock.csv with 51 cycles, and failed as it must with the error still 36 ps from zero. The figures were correction_ps 368.27, cycle_count 24, model_error_pct 8.58 over the 51 cycles, power_mw 9.224, and 454 s of ngspice wall time for 68014 points (6.7 ms a point with KLU, load average 5 to 10 on the 8 cores).

## 3 Estimates

The loop bench prints whole_run_estimate_minutes from POINT_SECONDS (6.7 ms, the check run above) and run_us. The following table gives the estimates of the runs named.

| corner | run_us | estimate (min) | run |
|---|---|---|---|
| tt | 3.229 | 43 | `signoff sim signoff/llaclk.toml loop --corner tt --out build/ten/loop_tt1` |
| ss_hot | 2.800 | 38 | `signoff sim signoff/llaclk.toml loop --corner ss_hot --out build/ten/loop_ss_hot` |
| ff_cold | 2.92 | 39 | the clean-clone CI run that the README's section 1 names, before KLU |

The ten-cycle runs of the same loop bench runs took 6.40 ms a point at tt and 6.50 ms at ss_hot with KLU, the load average between 2 and 7.

## 4 Runs at the three corners

`make lock-whole CORNER=tt`, `CORNER=ss_hot` and `CORNER=ff_cold` ran side by side from about 02:57 UTC on the circuits of this revision (schematic), the ff_cold run restarted at 03:27 after the vtune port fit's first limit stopped it. A clean-clone rehearsal of CI ran beside them from 03:45, with a load average of 10 to 27 on the 8 cores.

| corner | result |
|---|---|
| ss_hot | locked: 2.93 ps of phase error over the last 20 cycles, static offset 2.92 ps, within 5 ps from 0.68 us (the model 2.00 us), 4.76 % of the step from the model at worst, 7.73 mW, 87.9 minutes of ngspice wall time for 346789 points (15.2 ms a point) |
| tt | ended by the bench's 120-minute time-out of the sign-off, after 98 minutes of its 3.29 us ngspice run; no figure |
| ff_cold | locked: 3.18 ps over the last 20 cycles, static offset 3.08 ps, within 5 ps from 1.77 us (the model 2.12 us), 9.87 % of the step from the model at worst, 11.04 mW, 83.9 minutes of ngspice wall time for 368420 points. Its sign-off process was paused from 05:02 UTC so that the 120-minute bench time-out of that run, since raised to 240, did not end it; the bench and ngspice ran unchanged |

At about 15 ms a point beside CI, more than twice the 6.7 ms of the check run, a 3.3 us run needs about 100 minutes of ngspice alone, so whole.toml now gives the bench 240 minutes.

The tt run was repeated with the 240-minute time-out (`make lock-whole CORNER=tt`, from 07:50 UTC, beside bench runs and then a CI rehearsal): it locked, with 5.86 ps of phase error over the last 20 cycles, a static offset of 5.74 ps, 8.59 % of the step from the model, 9.22 mW, and 88.7 minutes of ngspice for 398777 points (13.3 ms a point). doc/plots/lock_tt.png is drawn from it.
