# Tail gate noise at ff and -40 C with passives high

At ff, 1.89 V and -40 °C with passives high (the ff_passives_high crossing), the model bench gave a leeson_check gap of 6.30 dB against the 6 dB limit. The core's estimate at 1 MHz was -117.7 dBc/Hz and the Leeson budget -124.0 dBc/Hz, on the schematic.

Cause: 81 % of the estimate at 1 MHz is noise at the offset frequency itself, which reaches the phase through the tail current's pushing. The Leeson budget has no term for it, because its F counts the noise near the carrier. The largest parts are the thermal noise of the gate filter's 1 Mohm resistor (34 %), the tail device's channel noise (32 %) and its flicker noise (12 %). The pushing is -66 MHz/mA at this crossing against -36 MHz/mA at tt and -29 MHz/mA at ff_cold, and it doubles with res_high alone. The bias reference, and with it the tail current, falls as the resistor rises, so the core runs current-limited and its swing follows the tail current (3.9 mW in the core with res_high against 4.7 mW with res_low at the same ff, 1.89 V and -40 °C). With res_low and cap_high the pushing is -31 MHz/mA, and with res_high and cap_low it is -70 MHz/mA.

The next table lists the estimates that were made, each from the noise estimate of the model bench on the schematic, with the crossing run's block measurements as the loop.

| cells | code, vtune | core at 1 MHz (dBc/Hz) | Leeson (dBc/Hz) | gap (dB) |
|---|---|---|---|---|
| before | 11, 0.813 V | -117.7 | -124.0 | 6.34 |
| gate filter 32 pF | 11, 0.813 V | -118.9 | -123.9 | 5.07 |
| lvt pfet pair, gate filter 16 pF | 10, 0.79 V | -117.4 | -123.9 | 6.55 |
| lvt pfet pair, gate filter 32 pF | 10, 0.79 V | -118.7 | -123.9 | 5.22 |
| lvt pfet pair, 32 pF, xcap_fixed 11.0 µm | 11, 0.847 V | -118.8 | -123.9 | 5.15 |

Fix: the tail gate filter has sixteen 2 pF units (32 pF) instead of eight, which halves the resistor's noise voltage at the gate above the 5 kHz corner. The bypass switches are twice as wide, so the filter still follows the bias reference within about 0.2 µs at start-up. The larger capacitor delays the tail by the time that the mirror's 100 µA needs to pull it down, and the start-up run gives 0.77 µs at tt, 1.18 µs at ss_hot and 0.51 µs at ff_cold (0.60, 1.00 and 0.37 µs before). The model bench at this crossing now gives a gap of 5.11 dB (-118.9 against -124.0 dBc/Hz), on the schematic.

The runs in the table and above used the lvt pfet pair, which was later replaced by a minimum-length pfet_01v8 pair because the specification does not allow lvt devices (see the note Core does not start at ss and -40 C). The 32 pF filter stays. The gap of the core as built at this crossing is the one in the README's crossing table, from the run named there.
