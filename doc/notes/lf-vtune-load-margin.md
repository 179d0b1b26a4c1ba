# Filter margin lost to the measured vtune input

The filter was first sized for a C3 of 0.55 pF, with R2 27 kohm, C1 24.6 pF, C2 0.70 pF and R3 5 kohm. The vco bench then measured the vtune input at 1.24 to 2.12 pF over the window and corners. A continuous-time calculation of the loop gain with that C3, the per-corner Icp and |Kvco| from the benches, res_high_po +19 % and MIM +13 % at ss_hot, and half a reference period of sampling delay gave a phase margin of 45.6 deg at ss_hot with vtune at 1.4 V.

Cause: C2 + C3 rose to about a tenth of C1, which pulled the second pole down to about 2.7 MHz, close to the 1.1 MHz crossover.

Fix: C1 went to 36.9 pF (eighteen units), C2 to 0.30 pF, R3 to 3 kohm and R2 to 24 kohm. The same calculation gives at least 55.2 deg and a closed-loop bandwidth of 1.56 to 1.78 MHz at the three corners over the measured C3 range. The z-domain model, when built, judges these rows.
