# Charge sharing grows at the ends of the output range

With equal 150 ps up and dn pulses, the net charge into out is within 0.7 fC at 0.9 V, but reaches +2.5 fC at 0.55 V and -2.3 fC at 1.25 V at tt, and +4.9 fC and -3.6 fC at ff_cold.

Cause: the dummy-branch buffer holds the dummy node within 10 mV of out in the middle of the range, where both input pairs work, but only within 30 to 55 mV at 0.55 and 1.25 V, where one pair works alone into Lmin pfet loads. When the source and sink move between the dummy node and out, their drain capacitance carries that offset into the filter.

Fix: none applied. The net charge stays below 5 fC, equal to a static phase offset of 50 ps or less, which the loop absorbs and which leaves the reference spur far below the specification's limit. A cascoded buffer would remove it if the spur bench shows a need.
