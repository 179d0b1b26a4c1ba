# Output duty cycle below 48 % in mismatch samples at two crossings

The crossing run of the gate bench (`signoff sim tests/crossings/crossings.toml ... --samples 2`, schematic) gave an output duty cycle of 46.55 % in mismatch sample 1 at ss_passives_low (ss, 1.71 V, 125 °C, passives low) and 47.34 % in sample 1 at ff_hot_low (ff, 1.71 V, 125 °C, passives low), against the stretch target of 48 to 52 %. Without mismatch the same crossings gave 49.20 % and 48.85 %, and the shortest gated pulse stayed at 45.68 % or more against the binding 40 %.

Cause: not traced beyond this. At 2.40 GHz, 1 % of duty cycle is 4.2 ps of difference between the output's rise and fall delays, so the 2.7 % that sample 1 at ss_passives_low takes off the nominal figure is about 11 ps of mismatch-driven skew along the buffer and gate chain. Both crossings are at 125 °C and 1.71 V with passives low. Which stage carries it has not been examined.

Fix: none yet. The stretch target stays unmet at these crossings, listed in signoff/pending as crossing_duty_stretch. The sign-off corners met it in the last sign-off run named in the README.
