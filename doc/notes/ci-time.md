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
