# Divider noise run lost its operating point

The noise estimate's divider and detector run failed at ss_hot with no clk_div edge in its window, and at ff_cold it ran for over 14 minutes of CPU without finishing.

Cause: the TSPC divider's dynamic nodes leave the DC operating point without a solution, so ngspice fell back to a transient operating point. That stopped with the tail gate filter of vco_core 25 mV from its bias, which it approaches with a 16 us time constant, so the tank started late and with less current.

Fix: the run holds the divider in reset through the operating point and releases it 2 ns into the transient. The operating point then finds the tail gate within 1 mV of the bias, and the divider gives its edges inside the window.
