# Phase margin lost to the vtune port's series resistance

The VCO's vtune input is not a bare capacitor. vtune reaches each varactor gate through its own 12.4 kohm feed, so the four feeds stand in series with the coupling MIMs and varactors, and the varactors follow the voltage behind them. The model used to put the input capacitance, measured by AC with the tank at rest, straight behind R3.

## 1 Port measurement

blocks.measure now drives vtune with two 5 mV tones (1 MHz and 3 MHz) in a transient with the tank running at the lock code, and fits R_in in series with C to the phasors of vtune and of the port's charge. It measures the port at both vtune extremes that the band search can leave, and the model interpolates between them. The model bench prints the port at both extremes (port_low_r_kohm, port_low_c_pf and the high pair), and the loop and holdover benches measure it once, at their own lock point. The next table gives the figures measured so far, all from the schematic.

| run | code | vtune (V) | R_in (kohm) | C (pF) | AC at rest (pF) |
|---|---|---|---|---|---|
| model bench, ss_hot, low extreme | 12 | 0.594 | 3.54 | 1.706 | 1.664 |
| model bench, ss_hot, high extreme | 11 | 0.766 | 3.68 | 1.800 | 1.764 |
| blocks.port_run alone, tt | 16 | 0.900 | 3.17 | 1.726 | 1.70 |

The ss_hot rows come from `signoff sim signoff/llaclk.toml model --corner ss_hot --out build/port/model_ss_hot`. The AC column is the vco bench's window-end capacitance interpolated to the same vtune. An AC analysis of the resting port at tt, code 16 and 0.9 V gives 3.19 kohm at 3 MHz and 3.59 kohm at 1 MHz, because the varactor channels see the vvar rails' own impedance, so the fit weighs the 3 MHz point, which lies nearer the loop's limiting pole, about nine times more. The tank's ripple on the port current is about a hundred times the tones' current, and a transform of the current leaked enough of it to move R_in by 0.5 kohm between windows; the transform of the charge holds it within 20 ohm. The port was not measured at tt and ff_cold extremes in a model bench run.

With a 7 ps step instead of 15 ps, the tt point gave the same C within 0.2 % and R_in 9 % lower (2.87 kohm), so the 15 ps step is kept as the one that costs margin.

## 2 Cause

R3 (3.6 kohm at ss_hot) and R_in (3.5 to 3.7 kohm) together move the last pole onto R2 (C2 + C3), which the model put near 2.6 MHz, close enough to the 2.2 to 2.4 MHz bandwidth to take about 2.4 deg. C2 and R3 barely move that pole, and Icp alone costs ff_cold its bandwidth.

## 3 Fix

R2 and C1 were scaled with Icp at a held Icp R2 and R2 C1, so the bandwidth and the zero stay where they were. The values are given in the next table.

| quantity | before | after | cell |
|---|---|---|---|
| R2 | 24 kohm (l = 103 um) | 16 kohm (l = 68.2 um) | lf |
| C1 | 36.9 pF, 18 units | 55.4 pF, 27 units | lf |
| Icp at tt | 125 uA | 188 uA | bias xmncp 1.5x, pump 6.25x unchanged |
| pump reference | 20 uA | 30 uA | bias |

The pump's up and dn currents at ss_hot (1.71 V, 125 C) match within 2.1 % from 0.55 to 1.25 V at 149 uA, taken from the same run's pump curve.

A larger C1 settles through the vmid divider with a time constant of 0.30 us at ss_hot, which failed the preset measurement's limit of a tenth of its 3 us run by a hair. The preset run now lasts 5 us.

## 4 Phase margin and bandwidth

The next table gives the model's figures at both extremes. The "after" row is the model bench run above. The other rows are the model with the same run's measurements, scaled back to the first loop's R2, C1 and Icp, with and without R_in.

| ss_hot | low extreme (deg, MHz) | high extreme (deg, MHz) |
|---|---|---|
| first loop values, no R_in | 57.2, 2.14 | 55.0, 2.30 |
| first loop values, with the port | 55.2, 2.13 | 52.8, 2.28 |
| R2 x 3/4, C1 and Icp x 4/3, with the port | 57.4, 2.18 | 55.1, 2.35 |
| R2 x 2/3, C1 and Icp x 3/2, with the port (after) | 59.2, 2.18 | 56.9, 2.37 |

The R2 x 3/4 row comes from an earlier run of the same command with those values drawn, stopped after its block measurements, and met the 55 deg target by only 0.1 deg, so 2/3 was drawn. The same run gave lock_time 23.6 us, jitter 0.711 ps (feed resistors 53 fs, filter resistors 128 fs, pump and bias 431 fs) and a Leeson gap of 1.35 dB at ss_hot. The model bench was not run at tt and ff_cold with these values.

The holdover bench at ss_hot and 125 C, run on a copy of the tree whose holdover bench also measures the port at its lock point (code 10, 0.936 V, 3.72 kohm, 1.909 pF), gave a flag after 3 edges, a drift of 0.128 % and a relock drift of 0.241 % with these values.
