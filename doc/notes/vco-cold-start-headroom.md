# Core does not start at ss and -40 C

At ss, 1.71 V and -40 °C with passives high (the ss_cold crossing), the model bench's start-up run kept the tank at the 0.2 mV of the injected coil noise for the whole 1.5 µs, and the bench stopped because the amplitude never settled. Kicked by 0.1 V, the same core ran at 1.40 V differential amplitude, which is why the pump bench's runs at that crossing locked.

Cause: the core never starts at that corner, and neither the bias nor the bypass is late. The bias reference and the tail gate reach their final 0.43 V about 0.9 µs after enable, and from then on the tail is fully on with 3 mV across it. At the DC balance point the pfet pair's threshold (1.08 V at 0.3 µm) and the nfet pair's (0.73 V) add up to 1.81 V against the 1.71 V at the tail node, so both pairs stay in weak inversion at 26 µA each. gm_n + gm_p is 1.21 mS there, and the tank's loss, taken from the AC admittance across tp and tn at the balance point with the pairs' gm added back, is 1.70 mS, which needs 3.4 mS. The small-signal loop gain is 0.36, against 2.25 at ss_hot, 2.49 at tt and 2.95 at ff_cold.

The next table lists the pair variants that were simulated on the schematic. Loop gain is (gm_n + gm_p)/2 over the tank's loss from the operating point and AC analysis at code 16 and 0.9 V, and frequency and swing come from the vco module's oscillation run at tt.

| pairs | gm_n + gm_p at ss_cold (mS) | loop gain ss_cold | loop gain tt | code 16 at 0.9 V, tt (GHz) | swing at tt (V) |
|---|---|---|---|---|---|
| pfet_01v8 144/0.3 (before) | 1.21 | 0.36 | 2.49 | 2.3951 | 1.552 |
| pfet_01v8 144/0.2 | 2.81 | 0.83 | 3.58 | | |
| pfet_01v8 144/0.15 | 6.72 | 1.86 | 3.90 | 2.4478 | 1.517 |
| nfet_01v8_lvt 72/0.3, pfet as before | 3.24 | 0.94 | 3.42 | | |
| pfet_01v8_lvt 144/0.35 | 16.2 | 3.86 | 3.89 | 2.3484 | 1.347 |
| pfet_01v8_lvt 144/0.7 | 10.0 | 2.48 | 3.38 | | |
| pfet_01v8_lvt 96/0.7 | 8.28 | 2.21 | 3.27 | 2.3136 | 1.419 |
| pfet_01v8_lvt 72/0.7 | 7.15 | 2.00 | 3.11 | 2.3802 | 1.419 |

The table also lists low-threshold pfets (pfet_01v8_lvt). They start with the most margin, but the specification allows only pfet_01v8 and nfet_01v8 among the transistors, so they were simulated as attempts and not kept.

Fix: the pfet pair is pfet_01v8 at its minimum length, 144 µm wide and 0.15 µm long, and xcap_fixed goes from 11.3 to 12.3 µm square, which puts code 16 at 0.9 V back on 2.3964 GHz at tt (vco module oscillation run at 16 ns settle: 2.4636 GHz at 11.0 µm, 2.4120 at 12.0, 2.3964 at 12.3, 2.3859 at 12.5). At 12.3 µm code 16 at 0.9 V runs at 2.3214 GHz at ss_hot and 2.4484 GHz at ff_cold. The loop gain at the balance point is 1.86 at ss_cold and 3.90 at tt.

The cost is the rule of twice the minimum length for flicker up-conversion, which the pfets no longer keep. Their flicker noise reaches the frequency through the tail node and through the common-mode swing; the tail node is shorted by xcap_tail and the tail gate by the 32 pF filter (see the note Tail gate noise at ff and -40 C with passives high), and the model bench's jitter and Leeson rows, which take the pairs' noise from .noise, carry the figure that results. The start-up and jitter figures at each corner are in the README's tables and crossing table, from the runs named there.
