# Ten-cycle run at ss_hot corrects the wrong way

In the clean-clone rehearsal of CI after the loop bench's whole-run estimate rose to 6.5 ms a point, every corner took the two-run form. At ss_hot the ten transistor cycles gave a correction of -5.67 ps against at least 0: the phase error at the detector went from -3.13 ps at the first compared edge to -8.79 ps at the tenth, away from zero. At tt the same form went from 8.55 ps to 0.71 ps (+7.84 ps). The run is meant to start with the reference 100 ps ahead, so at both corners the first compared error was wrong by about 90 to 100 ps before the loop had done anything.

Cause: the run's start, in two parts.

1. The reference was placed by the start of its source, not by its mid-supply crossing. The source ramps over its 100 ps edge, so the edge the detector and the measurement see came 50 ps later than the bench meant, and the reference led by 50 ps less. The same slip made the whole run's phase step 0.95 ns instead of 1 ns.
2. The ten cycles run at the vtune moved onto the lock point (the preset vtune less the prerun's frequency offset over the local slope), but took their first feedback edge from the prerun at the preset vtune. From the divider's release to the first feedback edge the tank runs for about 60 ns, and at the preset's offset of 1.5 to 1.9 MHz, relative to 2.40 GHz, that moves the edge by tens of picoseconds. At ss_hot the two slips left the run starting only -3 ps from zero, and the loop then drifted towards its static phase offset there (about -11 ps), which read as a correction of the wrong sign.

Fix (benches/loop.py): the reference source starts half its edge before the crossing the bench wants, in the ten-cycle run, the whole run and the settling run alike; and a second prerun at the lock-point vtune times the first feedback edge of the ten cycles. The bench prints that prerun's offset as ten_offset_mhz.

Attempt 1, each corner run alone with `signoff sim signoff/llaclk.toml loop --corner <corner>` on the schematic:

| figure | ss_hot | tt |
|---|---|---|
| ten_offset_mhz | -0.011 | -0.025 |
| ten_first_error_ps | 95.37 | 96.39 |
| ten_last_error_ps | 40.33 | 46.84 |
| correction_ps (at least 0) | 55.05 | 49.55 |
| model_error_pct (at most 20) | 5.76 | 7.94 |

The row is met at both corners on those runs. The remaining 4 to 5 ps between the first error and 100 ps was traced later to the reference delay line, which is 4 to 5 ps longer with the detector armed than the disarmed measurement gave (doc/notes/loop-ten-cycle-agreement.md); the row asks for the sign of the correction, and ff_cold is judged by the sign-off run.

In the clean-clone CI run that the README's section 2 names, the row gave 49.5 ps at tt, 55.0 ps at ss_hot and 46.0 ps at ff_cold, on the schematic.
