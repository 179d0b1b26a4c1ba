# Settling tail too long for one transistor run

The model's 1 ns phase step settles to within 5 ps of its final value in 2.2 to 2.5 us over the corners. With a margin of 1.3 and the 20 measured cycles, the run lasts 3.0 to 3.5 us, and at about 5 ms of CPU a time point for the whole transistor loop (350 kit transistors, 50 steps a VCO cycle) that is 30 to 35 minutes a corner before any load from the other benches.

Cause: the filter zero near 180 kHz leaves a closed-loop pole beside it, whose tail decays with a time constant near 0.9 us.

Fix: the loop bench estimates the whole run from the model's settling time and takes the specification's two-run form where the estimate is over 30 minutes. The settling run keeps the transistor PFD, pump, filter and bias and replaces the oscillator and divider by a behavioural phase integrator on the loop netlist's own tuning table, with the measured vtune input capacitance. It runs in about 4 minutes. Ten reference cycles of the whole transistor loop, started in lock with the reference 100 ps ahead, then show 24 VCO cycles in every divider period and the error shrinking, and give the power.
