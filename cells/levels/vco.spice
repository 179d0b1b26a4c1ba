*------------------------------------------------------------------------------
* vco.spice  VCO level: core, coil and tank wiring
*------------------------------------------------------------------------------

.subckt vco tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss
xcore tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss vco_core
xcoil tp tn vss coil

* wire loads, vco group
* 0.05 pF differential of tank wiring is 0.10 pF from each node
cw_tp    tp    vss 100f
cw_tn    tn    vss 100f
cw_vtune vtune vss 10f
cw_ibias ibias vss 5f
.ends vco
