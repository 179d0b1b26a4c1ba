*------------------------------------------------------------------------------
* vco.spice  VCO level: drawn core and off-cell coil
*------------------------------------------------------------------------------

.subckt vco tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss
xcore tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss vco_core
xcoil tp tn vss coil
.ends vco
