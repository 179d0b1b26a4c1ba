# vtune input well above the planned C3

The vtune input of the core measures 1.4 pF at 0.4 V and 2.0 pF at 1.4 V at tt, and 1.24 to 2.12 pF over the three corners, against the 0.5 to 0.6 pF assumed for the filter's C3.

Cause: at loop frequencies the tank nodes are an AC ground, so vtune sees each coupling MIM in parallel with its varactor gate, not the two in series. The four coupling MIMs alone add 1.04 pF. With coupling equal to the varactor's inversion capacitance, which keeps the gate peak below 1.95 V, a span of 58 MHz cannot be had with much less than 1.3 pF at vtune.

Fix: none in the core, because a smaller coupling MIM or varactor costs span steps. The vco bench reports the input at both window ends at every corner, and the filter's C3 and R3 must be chosen from those figures.
