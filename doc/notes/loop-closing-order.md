# Closing the loop one block at a time

The loop bench was first closed with behavioural stand-ins for every leaf block (a negative-resistance tank with ideal bank and varactor capacitors, XSPICE flip-flops and dividers, an ideal pump current and an ideal filter), kept outside the repository. With them the loop settled from the 1 ns step to 8 ps in 3 us at tt, which checked the bench itself: the lock-point search, the divider release, the reference timing and the edge pairing.

The transistor blocks then replaced the stand-ins in the order lf, cp with bias, then pfd, dividers, buffers and the VCO together, with the loop kept closed at each step (1.5 us runs at tt). The loop stayed locked at each step: 44 ps after lf alone, 25 ps after cp and bias.

Failure met: the first runs of the transistor loop took ten times longer per time point once cp and bias were in, and the whole transistor loop takes about 5 ms per time point, so 3 us with 50 points a VCO cycle runs for about 30 minutes at tt. Cause: about 350 kit transistors in the deck, whose model evaluation dominates. Fix: none in the circuits. The loop bench runs the three corners in parallel under the sign-off tool, and the README states the run time.
