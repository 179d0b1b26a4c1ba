# Drawn bank steps far from binary

On the first extracted bank the band steps at tt (tank alone, code 16 region, vtune 0.9 V) ran 17.8, 15.8, 11.0, 15.0, 14.7, 8.9 ... MHz where the schematic gives a smooth 16.2 to 10.4 MHz, the bank's range fell from 394 to 316 MHz and span_steps from 4.7 to 3.4.

Cause: the five switch-node buses of each side ran side by side at a 0.7 um pitch along the whole unit column, and each unit's bottom plate reached its bus through a wide met3 plate across the others. Neighbouring bits coupled by up to 26.7 fF (swp3 to swp4), so a bit's step depended on the other bits' states.

First fix: bit 4 keeps the column under the spines, bits 0 to 3 moved to a second column beside it, each plate reaches its own bus through a narrow finger, and the buses stand 4.55 um apart on alternating metals. The largest coupling between bits fell to 0.76 fF. The steps were then smooth, except the carry into bit 4 (19.8 MHz against about 10.5), and span_steps was 2.88.

Cause of the carry: a bus's fixed wire load weighs the more the fewer units share it. With the common-centroid order the buses of bits 0 to 2 climbed to the column's middle, and their units carried 6.6 to 13.2 fF of node load each against 5.3 fF for bit 4's, so each small-bit unit switched less capacitance and bit 4 came out 0.9 LSB heavy.

Fix: bits 0 to 2 take the lowest odd rows next to their bias resistors (bit 3 the odd rows above, bit 4 still every even row), which brought the small bits to 6.6 to 7.8 fF a unit, and a 3.7 um MIM to vss on each bit 4 node (xtrim_p4, xtrim_n4, about 30 fF, in the schematic and the layout) evens the rest. The tank alone at tt then steps 12.8 down to 8.7 MHz with the carry at 9.5 MHz, and span_steps is 4.67 (`signoff sim signoff/vco_core.toml tank --corner tt`, extracted tank). Bits 0 to 2 no longer straddle the column's middle, so a gradient along the column moves them, which is the price of the short buses.
