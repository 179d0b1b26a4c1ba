# Bias noise on the tail current sets the VCO phase noise

The phase noise estimate of the core gave -96.8 dBc/Hz at 1 MHz at tt and -96.2 dBc/Hz at ss_hot, against -123.4 and -122.2 dBc/Hz from the Leeson budget with the noise factor taken from .noise. The leeson_check gap is 26.6 dB at tt and 26.1 dB at ss_hot against the 6 dB limit. The integrated jitter estimate is 1.97 ps at tt and 2.19 ps at ss_hot against the 1.5 ps limit, and the VCO accounts for 1.92 and 2.08 ps of it. All figures are estimates on the schematic, from simulated sensitivities and device noise, and the loop around the core took the filter, pump and tuning values of the model's test cases rather than block measurements at the corner.

Cause: the core turns tail current into frequency. A DC current of 20 uA pushed into the tail node moves the oscillation by -43 MHz/mA at tt and -47 MHz/mA at ss_hot. The tail current is the bias reference multiplied by 110 (5 in xmnvco, 22 in xtail), with no filter between the reference and the tail gate. The thermal and flicker noise of xmndiode, xmpset, xmpcopy and xmnvco in the bias block therefore reaches the tail 41 dB higher, and with the core mirror it makes up more than 99 % of the core's noise at 1 MHz at both corners. The tail filter MIM shorts noise near twice the carrier only. The noise that the tank and pairs fold down from around the carrier gives -124.2 dBc/Hz at tt and -122.7 dBc/Hz at ss_hot, within 1 dB of the Leeson budget.

Fix: a low-pass between the core mirror and the tail gate inside vco_core, a 1 Mohm res_high_po in series with the gate and 16 pF of MIM from the gate to vdd, with its corner near 10 kHz. A large resistor was chosen because its own thermal noise above the corner falls as 1/sqrt(R), and a 500 kohm, 4 pF version left the gate noise at 1 MHz only 10 dB lower by hand calculation. A transmission gate driven by a 1 us one-shot from en shorts the resistor for about 0.7 us after enable, because the 16 us time constant would otherwise hold the tail off for tens of microseconds. With the filter the same estimate at tt (the noise driver with the model's tt test case as the loop) gives -120.7 dBc/Hz at 1 MHz, a leeson_check gap of 2.8 dB, 158 fs from the VCO and 0.48 ps in all. The model bench at every corner gives the figures of record.

The filter was later doubled to 32 pF, which puts its corner near 5 kHz (doc/notes/vco-tail-gate-noise-passives-high.md).
