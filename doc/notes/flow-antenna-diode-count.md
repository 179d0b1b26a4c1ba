# Flow bench stopped on an antenna diode

The first flow bench run on the logic in which ENABLE holds the clk_div domain in reset (`signoff sim signoff/llaclk.toml flow`) ended with exit 1 before it printed a figure: the final netlist held 2136 cells and the final database 2137.

## Cause

Detailed routing found one antenna violation on that logic and inserted one sky130_fd_sc_hd__diode_2 (ANTENNA_1). The flow writes 6_final.v without the masters that it takes as physical only, which are chosen by LEF class, and the diode's class is CORE ANTENNACELL. flow/measure.tcl counted every instance with a signal pin as a logic cell, and the diode has one. No earlier routing of the logic had needed a diode, so the two counts had always agreed.

## Fix

flow/measure.tcl leaves out the antenna, well-tap, spacer and endcap classes as the flow does, as well as every cell without a signal pin. On the database of that run it counts 2136 logic cells, equal to the netlist. The check that the two counts agree stays in benches/flow.py.
