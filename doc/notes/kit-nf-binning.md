# Narrow fingers read the wrong model bin

With the kit's binned models in ngspice, a device written with nf above 1 and fingers of about 1 um or less is far from the same fingers drawn apart. At tt and 1.8 V an nfet of w=3.36 nf=8 (0.42 um fingers) gave 0.94 mA against 1.48 mA for eight w=0.42 devices, and a pfet of w=4 nf=4 (1 um fingers) gave 0.20 mA against 0.73 mA for four w=1 devices. Fingers of 2 um and wider agreed within 1 %, except a pfet of w=203 nf=20, which read 5 % low.

Fix: the schematics keep every finger at 2 um or wider, or use nf=1, and the sizing tables are made with nf=1.
