# Loop bandwidth at the low edge of its row

With Icp at 100 uA, the first filter (R2 24 kohm, C1 36.9 pF, C2 0.30 pF, R3 3 kohm) and the measured local slopes, a continuous-time calculation put the closed-loop bandwidth at 1.0 to 2.0 MHz over the three corners for |Kvco| of 45 to 85 MHz/V, and below 1.2 MHz wherever the search leaves vtune on the flat upper part of a band.

Cause: the average slope over 0.9 to 1.4 V is only 42 to 52 MHz/V, against 63 to 79 MHz/V below 0.9 V, and the filter had been sized for 70 MHz/V.

Fix: the pump mirrors were raised from 5 to 6.25 times the 20 uA reference (Icp 125 uA), with the filter unchanged, which the same calculation puts at 1.2 to 2.7 MHz and at least 51 deg over that spread. The band search ends with a nearest-of-two window, which keeps vtune within about 1.2 steps of the preset. The model bench judges bandwidth and phase margin at both vtune extremes that the search can leave, with the local slope, at every corner.
