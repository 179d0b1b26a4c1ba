# Relock after a 5 us loss swings 0.52 % at ss_hot

In the holdover bench's return case of the last whole sign-off run, the output frequency moved 0.524 % from 2.40 GHz during the relock at ss_hot and 125 C, against 0.45 % at tt and 0.39 % at ff_cold. The loss itself, with the reference kept absent, stays within 0.12 % at every corner.

## Cause

After a return the release flop (sky130_fd_sc_hd__dfrtp_1, the cell that synthesis gives div_rst) clears div_rst on a reference edge, and the restarted divider gives its first clk_div edge a clock-to-output and a release delay later. The detector compared that edge with the reference edge itself, so acquisition began with clk_div late by the whole release path. The excursion grows by about 0.5 % per nanosecond of that error.

The bench had measured only the release delay, 0.69 ns (ff_cold), 0.80 ns (tt) and 0.96 ns (ss_hot) at 125 C with div_rst driven through 1 kohm, and the model restarted the divider at the reference edge that clocks the flop. The flop's own clock-to-output was missing, so the real error was larger than the bench showed. The release run now drives div_rst from the kit flop itself, loaded by the divider and the two logic gates that read div_rst (nor3b_1 and a21o_1). The table gives its figures from the holdover bench runs at 125 C, each the mean over four tank phases a quarter period apart.

| corner at 125 C | flop clock-to-output (ns) | divider release (ns) | sum (ns) |
|---|---|---|---|
| ff_cold | 0.240 | 0.697 | 0.937 |
| tt | 0.307 | 0.839 | 1.146 |
| ss_hot | 0.419 | 0.988 | 1.407 |

The first clk_div edge also waits for the next tank edge, so the release delay moves by about 0.15 ns either way of its mean with the tank phase at the release.

## Attempts

Each attempt is a delay line in the detector's reference path, inside cells/pfd.spice. In lock the loop aligns clk_div with the delayed reference, and a realignment then starts with only the difference between the release path and the line. The runs at -40 C were made outside the sign-off tool with the same release deck and the kit's combined libraries.

1. Four inverters with the kit flop's hvt pull-ups and fifteen minimum-length inverters, each at a fanout of three, 1.17 ns at tt and 125 C. The mean restart error was -0.003 ns at tt, -0.15 ns at ss_hot and +0.07 ns at ff_cold (125 C). At ff_cold and -40 C the release run never left its transient operating point. That run started with the divider running and its clock at mid-rail, which the release deck now avoids by starting with div_rst set.
2. Three hvt inverters and six inverters of 0.3 um length, 1.20 ns at tt and 125 C, with mean restart errors of -0.12 to +0.07 ns over the three corners at both temperature ends. The holdover bench at ss_hot still gave 1.64 % of relock drift, with the mean restart error at -0.124 ns and the earliest tank phase at -0.273 ns, and 0.12 % at the latest phase (+0.038 ns). With clk_div first, the logic raises arm on that clk_div edge, the delayed reference then sets UP alone, and UP stays on for a whole reference period. In the circuit arm follows the clk_div edge by a flop delay, which would hide a small negative error, but the margin is too thin to rely on.
3. Two hvt inverters and five inverters of 0.29 um length. The specification allows only pfet_01v8 among the pfets, so the fix below keeps this line with pfet_01v8 of the same size in place of the hvt pull-ups.

## Fix

The reference passes pfd_delay before the detector's UP flop. The line is 0.19 to 0.28 ns shorter than the release path at every corner and both temperature ends, so the reference still reaches the detector first at every tank phase, while arm is low. The line's first stages use the kit flop's devices and its later ones the divider's, which keeps that difference within 0.09 ns. Wider devices would lower the line's noise, but four fingers of the same width spread that difference over 0.13 ns, so the narrow devices were kept.

The table above was measured with the hvt pull-ups of attempt 3. With pfet_01v8 of the same size in their place, the holdover bench at ss_hot and 125 C gave 1.139 ns of reference delay, restart errors of +0.268 ns (mean), +0.119 ns (earliest) and +0.430 ns (latest), and 0.228 % of relock drift, on the schematic; the figures at every corner are those of the README's table, from the run named there.

The holdover bench runs the return case at the mean restart error and at the earliest and latest tank phases, and relock_drift_pct is the largest of the three.

| corner at 125 C | reference delay (ns) | restart error, mean (ns) | earliest (ns) | latest (ns) | relock_drift_pct |
|---|---|---|---|---|---|
| ff_cold | 0.746 | +0.192 | +0.039 | +0.345 | 0.179 |
| tt | 0.921 | +0.224 | +0.072 | +0.383 | 0.208 |
| ss_hot | 1.178 | +0.229 | +0.080 | +0.391 | 0.224 |

At -40 C the release runs give mean restart errors of +0.279 ns (tt), +0.270 ns (ss_hot) and +0.253 ns (ff_cold), with every tank phase between +0.10 and +0.43 ns. At tt and 27 C the model bench measured 0.886 ns of reference delay against 1.138 ns of release path.

The lock rows take the phase error at the detector's own inputs (xpfd.ref_delayed against clk_div), the loop bench starts its runs from the delayed reference's phase, and the pump bench starts its balance search from the delay measured at the corner.
