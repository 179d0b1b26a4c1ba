# Repeated time points in written waveforms

A start-up run at the ss_passives_low crossing wrote two rows with the same time, 1.30245 us, and the reader refused the file because time did not rise strictly.

Cause: ngspice writes wrdata values with six significant digits by default, so two time points closer than about 1e-11 s near 1.3 us, left by a time-step cut, print as the same number.

Fix: every deck that writes wrdata sets numdgt to 12, as the loop bench already did, and the reader keeps refusing a file whose time does not rise.
