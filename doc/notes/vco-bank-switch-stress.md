# Bank switch stress

## 1 Case

A clear bank bit held its switch nodes at vdd through the 53 kΩ bias resistors, and the nodes swung with the tank through the unit MIMs while the switch gate sat at 0 V. A set bit held its nodes at 0 V with its gate at vdd, and the nodes' swing took them below ground. The table below gives the largest voltage between two terminals of a bank switch, from the vco module's oscillation runs of the circuit before the repair (build/tank/exp/point.py with the vco bench's circuit and start state, schematic).

| corner | code 0, 0.4 V (clear bits) | code 16, 0.9 V | code 31, 1.4 V (set bits) |
|---|---|---|---|
| tt | 2.590 V, body to source of bit 4 | 2.496 V, bit 3 | 1.846 V, gate to drain of bit 4 |
| ff_cold | 2.748 V, body to source of bit 4 | 2.680 V, bit 3 | 1.941 V, gate to drain of bit 3 |

Every clear switch exceeded the 1.95 V that a 1.8 V device may see, and a set switch at ff_cold kept only 9 mV of room.

## 2 Cause

The clear switch's nodes sat at vdd and swung by up to 0.8 V through the MIMs, so they reached 2.6 to 2.75 V against the grounded gate and body. The set switch's gate sat at vdd plus the ripple that the switches' gate capacitance coupled back onto the bit line (about 30 mV above vdd at ff_cold through the bench's 300 Ω driver), while its nodes swung about 50 mV either side of ground.

## 3 Fix

A resistor ladder inside vco_core gives two bank levels, bank_off at 0.52 vdd and bank_on at 0.055 vdd, each held by a 2 pF MIM. The bit inverters drive the bias resistors between these levels instead of vdd and ground, and their pfets sit in a well of their own at bank_off. A clear bit's nodes then swing between about 0.2 V and 1.8 V, so the junctions stay reverse-biased and the switch stays off, and a set bit's nodes stay between 0.04 and 0.15 V. Each bit line reaches its switch gates through an 11 kΩ poly resistor with a 0.5 pF MIM to ground, which holds the gate within 6 mV of vdd whatever the driver's impedance. The ladder draws 4.5 µA.

The vco bench now prints device_peak_v, the largest voltage between two terminals of any device on the tank nodes (the pairs, the tail, the varactors, the bank switches and the input gates of div_inbuf and outbuf, MIMs left out) over the settled window of every point it runs. It also names the device, the terminal pair, the code and the vtune of the worst on stderr.

## 4 Figures

The vco bench gave the figures in the next table after the repair (`signoff sim signoff/llaclk.toml vco --corner CORNER --out build/tank/vco_CORNER`, schematic). The ff_cold run predates the switch gate filters. A run of the final circuit at ff_cold (build/tank/exp/pf_ff) gave 1.896 V on the bank switches at code 16 and 31 and 1.916 V at outbuf's xn1 at code 0.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tune_low (GHz) | 2.2163 | 2.1304 | 2.2856 |
| tune_high (GHz) | 2.6559 | 2.6007 | 2.6815 |
| band_overlap (steps) | 4.713 | 4.126 | 4.984 |
| tank_load (fF) | 26.22 | 24.35 | 26.82 |
| vco_gate_peak (V) | 1.8172 | 1.7847 | 1.8347 |
| device_peak_v (V) | 1.8299 | 1.7847 | 1.9187 |
| worst device | outbuf xn1, body to drain, code 0, 0.4 V | varactor xvar_2n, body to gate, code 0, 1.4 V | bit 4 switch, body to gate, code 16, 0.9 V |
| core power at code 16, 0.9 V (mW) | 3.816 | 2.978 | 4.900 |

The bank's loss barely moved. At tt, code 16 and 0.9 V the differential swing went from 1.478 to 1.475 V and the core power from 3.809 to 3.818 mW (oscillation runs before and after the repair, build/tank/exp). The lower reverse bias of the clear switches' junctions adds a little capacitance, which lowers code 0 at tt by 6 MHz and code 16 by 1.7 MHz.

After the repair the largest stress sits in outbuf's first stage, whose output overshoots the supply by about 30 mV (1.916 V at ff_cold). That block is outside this repair.
