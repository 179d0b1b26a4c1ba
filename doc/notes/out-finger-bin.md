# Split devices fall outside their model bin at ff_cold

An early output driver with an nfet of w=6 nf=2 stopped the ff_cold run before the first time point. ngspice picks the kit's model bin from the total width (5 to 7 um), while BSIM4 evaluates the 3 um finger with that bin's coefficients, and at -40 °C the extrapolation gives a negative mobility and a negative Pclm, which the parameter check rejects as fatal. The same mismatch fails silently elsewhere: a pfet of w=4 nf=2 carried 34 % less current at ff_cold than the same width drawn as one finger, and 7 % less at tt.

Cause: a finger width that lies in another bin than the total width.

Fix: outbuf and outgate use nf=1 up to 13.5 um, and nf=2 only where each finger is 7 um or wider, so that finger and total share the widest bin (xp1 of outbuf, xdrv3p of outgate).
