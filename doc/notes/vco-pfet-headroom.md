# Pairs starved at the first sizing

The first core had 24 um nfets and 48 um pfets in the pairs, both 0.3 um long. At its DC balance point each side carried 120 uA, gm_n + gm_p was 3.2 mS against the 8.4 mS wanted at ss_hot, and at ss_hot the oscillator only reached 0.12 V of swing on each node.

Cause: pfet_01v8 has a threshold near 0.95 V at 0.3 um (0.69 V at 0.15 um), so the stack of one nfet and one pfet gate-source drop left almost nothing for the tail at 1.71 V. The tail ran in triode and both pairs sat deep in weak inversion at the balance point.

Fix: the pairs were widened to 72 um and 144 um, keeping 0.3 um for flicker up-conversion, and the pfet bodies were tied to the tail node to remove body effect. The tail fingers went from 20 um to 30 um to lower their overdrive. gm_n + gm_p at the balance point is now 8.7 mS at ss_hot, 8.7 mS at tt and 9.5 mS at ff_cold, and the differential swing is 1.5 V at tt.
