*------------------------------------------------------------------------------
* llaclk_analog.spice  Analog top level of the synthesiser
*------------------------------------------------------------------------------

.subckt llaclk_analog ref_in clk_out clk_div hold b0 b1 b2 b3 b4 en arm lock
+ preset div_rst out_en up dn vdd vss
xbias vdd vss en ibias_cp ibias_vco vmid vvar1 vvar2 bias
xvco  tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias_vco vdd vss vco
xdiv  tp div_rst clk_div en vdd vss divider
xpfd  ref_in clk_div arm lock up upb dn dnb hold vdd vss pfd
xcp   up upb dn dnb arm hold ibias_cp cpout vdd vss cp
xlf   cpout vtune preset vmid vss lf
xob   tn obuf en vdd vss outbuf
xog   obuf out_en clk_out vdd vss outgate

* wire loads, pfd and pump group
cw_up     up     vss 5f
cw_upb    upb    vss 5f
cw_dn     dn     vss 5f
cw_dnb    dnb    vss 5f
cw_cpout  cpout  vss 15f
cw_ref    ref_in vss 10f
cw_hold   hold   vss 5f

* wire loads, bias group
cw_icp    ibias_cp  vss 20f
cw_ivco   ibias_vco vss 20f
cw_vmid   vmid      vss 20f
cw_vvar1  vvar1     vss 20f
cw_vvar2  vvar2     vss 20f

* wire loads, output group
cw_obuf   obuf    vss 5f
cw_clkout clk_out vss 10f
.ends llaclk_analog
