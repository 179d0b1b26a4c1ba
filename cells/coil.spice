*------------------------------------------------------------------------------
* coil.spice  Pi model of the 4 nH tank coil
*------------------------------------------------------------------------------

* The PDK has no inductor model, so this cell alone uses ideal L, R and C.
* It stays outside the drawn tank and is never laid out.

.subckt coil tp tn vss

* Series branch
* 5.03 ohm is wL/Q at 2.4 GHz for Q 12, so R_p = Q wL = 724 ohm
lseries    tp     mid    4n
rseries    mid    tn     5.03

* Shunt capacitance to substrate
* 0.2 pF from each end gives the coil's own 0.1 pF differential
cshunt_p   tp     vss    0.2p
cshunt_n   tn     vss    0.2p

.ends coil
