# Extracted tank below its band centre

The first extraction of the drawn tank put 233 fF on tp and 236 fF on tn against the 100 fF a node of the schematic's estimated wire loads. On the tank alone at tt (`signoff sim signoff/vco_core.toml tank --corner tt`) code 0 fell from 2.690 to 2.500 GHz and code 16 at 0.9 V from 2.459 to 2.310 GHz, and the loop's vco bench put the band nearest 2.40 GHz at code 7 instead of 16 (tt) and code 3 at ss_hot, where tune_high kept only 32 MHz of margin.

Cause: the spines and straps couple tp to tn by 51 fF, the pairs' ptail strap takes 38 fF from each node, and Magic counts the met4 top plate over the met3 bottom plate inside every MIM as wiring (about 4.5 % of each MIM's value, 11.5 fF on a bare 11.25 um MIM), on top of the device itself. The fixed MIM's share of that lands between tp and tn.

Fix: xcap_fixed went from 12.3 um (0.31 pF) to 10.2 um (0.21 pF) in the schematic and the layout. The tank alone at tt then runs from 2.250 to 2.672 GHz with code 16 at 2.412 GHz at 0.9 V. Sides of 10.0 and 10.15 um tripped Magic's MiM contact width rule under the fixed MIM's via4 landing, 10.2 um passes.
