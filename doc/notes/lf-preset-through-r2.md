# Preset through R2 takes 2 us

With one preset switch from in to vmid, in reached 1 % of vmid only after 2.0 us at tt and 2.7 us at ss_hot, and C1 after 3.5 us and 4.7 us.

Cause: C1 charged through R2 (27 kohm) in series with the vmid source, a time constant of 0.77 us at tt and 1.0 us at ss_hot.

Fix: a second nfet switch ties the C1 node directly to vmid. in, vtune and C1 now settle to 1 % of vmid in 0.49 us at tt and 0.68 us at ss_hot, and to 0.1 % in 1.07 us at ss_hot.
