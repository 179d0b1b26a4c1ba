# Spur deck's tank off the lock point

At ff, 1.89 V and -40 °C with passives high, mismatch sample 1, the pump bench stopped because the tank of its first spur run ran at 2.40369 GHz, 3.7 MHz from the target against the 3 MHz it allows. The lock point itself was right in the vco module's oscillation runs, which put code 11 at 0.788 V on 2.4000 GHz.

Cause: the spur deck's tank runs faster than the oscillation run at the same vtune. The next table lists the runs that separated the parts, all at code 11 and 0.7637 V, which is where vtune sat early in the failed run, on the schematic.

| run | tank (GHz) |
|---|---|
| oscillation run, sample 1 | 2.40208 |
| spur deck, pump held off and vtune held, sample 1 | 2.40456 |
| oscillation run, no mismatch | 2.40413 |
| spur deck, pump held off and vtune held, no mismatch | 2.40680 |
| oscillation run started from the spur deck's tank state, no mismatch | 2.40778 |
| oscillation run with the tail node also started at its level in oscillation, no mismatch | 2.41296 |

The difference is not the mismatch draw. The tail gate filter (16 µs) keeps the charge that the start of a run couples onto it through the tail's gate-drain capacitance. The oscillation run starts the tank at vdd/2 and leaves the tail gate 6.9 mV under the mirror's gate, while the spur deck starts it at its common mode in oscillation and leaves 4.2 mV. The difference of 2.7 mV moves the tank by 3.6 MHz, because the tail pushes at -66 MHz/mA at this corner. The spur deck's 8.3 ps step takes about 0.9 MHz off against the 7 ps of the oscillation run, and the varactors draw charge from the filter as the swing builds, which leaves vtune 25 mV low at first and 9 to 16 mV low in the window. Started with the tail node at its level in oscillation, the tail gate stays within 0.2 mV of the mirror's gate, which is the state that the core settles to after start-up, and the oscillation run then reads 4.3 MHz higher at tt, 3.3 MHz at ss_hot, 4.6 MHz at ff_cold and 8.5 MHz at this crossing.

Fix: the pump bench runs each extreme once in the spur deck with the pump held off. Where its tank is more than 1 MHz from 2.40 GHz, the extreme's vtune is moved along the local slope onto the target before the spur runs. The next table lists the pump bench at this crossing afterwards, on the schematic.

| cells | sample | extremes moved (mV) | spur, worse extreme (dBc) |
|---|---|---|---|
| before the lvt pair | 1 | +41.7 low, +53.0 high | -98.41 |
| lvt pair, 32 pF gate filter | 1 | +27.7 low, +41.7 high | -99.03 |
| lvt pair, 32 pF gate filter | 2 | none | -101.63 |

The lvt pair of this table was later replaced by a minimum-length pfet_01v8 pair, because the specification does not allow lvt devices (see the note Core does not start at ss and -40 C). The pump bench's figure at this crossing for the core as built is the one in the README's crossing table, from the run named there.

Later the held-off run was dropped to save CPU time: the first balance run of each extreme reads the tank over its own window, and where that is more than 1 MHz from 2.40 GHz the extreme is moved the same way, that run is discarded and the balance starts again at the new vtune. At tt the armed run read the tank within 0.1 MHz of the held-off one on two mismatch samples (doc/notes/ci-time.md, item 6).
