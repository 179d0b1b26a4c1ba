# Pump delivers 4 fC a cycle with equal up and dn pulses

The first transient at tt, with 150 ps up and dn pulses together at 100 MHz and out at 0.9 V, put a net +4.3 fC into out every cycle (15.2 fC through the pfet switch against 10.9 fC through the nfet switch).

Cause: the NOR that drives the nfet switch on rose through two 2 um series pfets, while the NAND that drives the pfet switch on fell through two 2 um series nfets. The pfet switch conducted for about 40 ps longer than the nfet switch.

Fix: the NOR pull-ups were widened to 5 um and the NAND pull-ups to 2.5 um, so that both gates switch in about the same time. The net charge at 0.9 V is now -0.4 fC at tt.
