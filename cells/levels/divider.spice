*------------------------------------------------------------------------------
* divider.spice  Feedback divider level: input buffer, /2 /2 /2 /3
*------------------------------------------------------------------------------

.subckt divider in rst out en vdd vss
xinbuf in clk2400 en vdd vss div_inbuf
xdiv2a clk2400 rst clk1200 clk1200b vdd vss div2
xdiv2b clk1200 rst clk600  clk600b  vdd vss div2
xdiv2c clk600  rst clk300  clk300b  vdd vss div2
xdiv3  clk300  rst out vdd vss div3

* wire loads, divider group
cw_2400 clk2400 vss 4f
cw_1200 clk1200 vss 4f
cw_600  clk600  vss 4f
cw_300  clk300  vss 4f
cw_out  out     vss 10f
cw_rst  rst     vss 10f
.ends divider
