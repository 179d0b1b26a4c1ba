# Multi-finger devices read the wrong model bin

With the kit's binned models in ngspice, a device written with nf above 1 and narrow fingers takes the bin of its total width, so its current is far from that of the same fingers drawn apart. At tt and 1.8 V an nfet of w=3.36 nf=8 gave 0.94 mA against 1.48 mA for eight w=0.42 devices, and a pfet of w=4 nf=4 gave 0.20 mA against 0.73 mA for four w=1 devices. Wide fingers (w=20 nf=10) agreed within 1 %.

Fix: the schematics use nf=1, with wide devices written as one device of the total width or as repeated instances, and the sizing tables are made with nf=1.
