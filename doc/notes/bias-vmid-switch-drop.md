# vmid sits 26 mV low at tt

The first preset divider of two equal 7 kohm res_high_po gave vmid = 0.874 V at tt and 1.8 V instead of 0.900 V.

Cause: the pfet that cuts the divider when en is low adds about 400 ohm to the upper leg.

Fix: the switch was doubled to 16 um (about 200 ohm), and the upper resistor was shortened from 60 um to 58.2 um to take the remainder. vmid is now 0.900 V at tt and within 1 mV of vdd/2 at every corner.
