# vvar1 below 0.1 V

The first follower for vvar1 (20 um by 1 um, 1.3 uA) gave vvar1 = 0.066 V at tt, well under the 0.1 V the varactor window is set for.

Cause: the follower ran near its threshold at that current density, so its gate-source drop was about 0.53 V against a 0.60 V ladder tap. Its 1 um length also differed from the varactor's 0.5 um, so it did not copy the varactor threshold.

Fix: both followers now use the varactor finger (6 um by 0.5 um, four fingers) and the vvar1 load was raised to 130 kohm. vvar1 is 0.095 V and vvar2 0.429 V at tt, and the turn-on points vvar + Vth stay within 25 mV over process and temperature at a fixed supply.
