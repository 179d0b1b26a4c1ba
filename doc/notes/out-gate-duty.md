# Gate output duty cycle of 43 % at tt

The first outgate drove the 200 fF load with a 12/6 um final inverter behind a nand whose pfets were 1.5 um. The output rose in 134 ps and fell in 94 ps (20 to 80 %), the nand output rose late, and the duty cycle at the load was 42.6 % at tt and 44.9 % at ss_hot, although the buffer delivered 50.0 % to the gate.

Cause: a weak nand pull-up and a final stage too small for 200 fF, so that every stage turned its rise and fall asymmetry into several percent of duty cycle.

Fix: nand pfets of 3 um, a driver tapered by about 3 per stage to a 13.5/31 um output inverter with edges near 45 ps, and pn ratios set so that the duty cycle stays near 50 % at all three corners.
