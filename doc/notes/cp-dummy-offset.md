# Charge sharing grows at the ends of the output range

With equal 150 ps up and dn pulses, the net charge into out was within 0.7 fC at 0.9 V, but reached +2.5 fC at 0.55 V and -2.3 fC at 1.25 V at tt, and +4.9 fC and -3.6 fC at ff_cold. These charges were measured on the first pump, at 125 uA.

Cause: the dummy-branch buffer does not hold the dummy node on out. Between pulses both currents flow into the dummy node, and when a switch turns on, the source or sink drain moves from the dummy node's voltage to out's and carries the offset into the filter through its capacitance. The offset is not the 10 mV that this note first gave for the middle of the range. A DC sweep of the pump of this revision (188 uA at tt) with both switches off and out forced, on the cells of cells/ with the sign-off's model header of each corner (an ad hoc deck made from blocks.pump_deck, not a bench of the project), gave the dummy node's offset from out in the next table.

| corner | 0.6 to 0.8 V (mV) | 0.55 to 1.25 V (mV) |
|---|---|---|
| tt | 14 to 36 | -29 to 40 |
| ss_hot | 12 to 31 | -27 to 35 |
| ss at 1.71 V and -40 C | 0 to 21 | -40 to 27 |

The offset is largest near the ends of the range, where one input pair works alone into Lmin loads.

Fix: none applied. The pump bench balances each lock point at zero net charge a period, which absorbs the offset as a static phase offset of under 10 ps at tt (pump bench, two mismatch samples), and the reference spur it leaves stays near -100 dBc, far below the specification's -42 dBc. A cascoded buffer would remove it if a later spur run shows a need.
