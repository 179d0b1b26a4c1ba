*------------------------------------------------------------------------------
* bias.spice  Supply-ratioed mirror bias, preset and varactor levels
*------------------------------------------------------------------------------

.subckt bias vdd vss en ibias_cp ibias_vco vmid vvar1 vvar2

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------

xmpinv     enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives six small gates only
xmninv     enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ half the pfet, balanced edges

*------------------------------------------------------------------------------
* Reference ladder
*------------------------------------------------------------------------------

* Twelve equal 15 kohm units, so every tap is an exact ratio of vdd
* (vfix2 7/12, vref 6/12, vfix1 4/12).
xmpladder  ltop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 kohm on, 0.5 % of the ladder
xrl1       ltop   l1     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit, 10 uA ladder
xrl2       l1     l2     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl3       l2     l3     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl4       l3     l4     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl5       l4     vfix2  vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl6       vfix2  vref   vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl7       vref   l7     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl8       l7     vfix1  vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl9       vfix1  l9     vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl10      l9     l10    vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl11      l10    l11    vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit
xrl12      l11    vss    vss         sky130_fd_pr__res_high_po w=0.69 l=30.8                                  $ 15 kohm unit

*------------------------------------------------------------------------------
* Reference current loop
*------------------------------------------------------------------------------

* The amplifier forces vdd/2 across rset, so Iref = vdd / (2 rset). rset is
* the same res_high_po width as the filter's R2, and Icp R2 keeps only the
* supply dependence.

* Error amplifier
xmna       da     vset   tail   vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ weak inversion at 5 uA keeps the tail above 0.2 V
xmnb       gate   vref   tail   vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmna
xmpa       da     da     vdd    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 0.5 uA per square, near the xmpset gate level
xmpb       gate   da     vdd    vdd  sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmpa
xmntail    tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ half of xmndiode, 10 uA

* Forcing device and reference resistor
xmpset     vset   gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ 20 uA at 1 uA per square
xrset      vset   vss    vss         sky130_fd_pr__res_high_po w=1.41 l=192.5                                 $ 45 kohm, 20 uA at 0.90 V
xccomp     gate   vset               sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4                                 $ 1.5 pF Miller, 55 degrees at ff_cold

* Copy into the nfet diode
xmpcopy    nbias  gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ matches xmpset
xmndiode   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 0.2 V overdrive at 20 uA, 2 um for output resistance

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* The weak pull-up loses to xmnsense once 10 uA flows, so the kick device
* sits at a gate of about 16 mV in normal operation.
xmpweak    sense  enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 1 uA when on
xmnsense   sense  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA, ten times the pull-up
xmnkick    gate   sense  kick   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ pulls the mirror gate down while no current flows
xmnkicken  kick   en     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series enable, same width as xmnkick

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

xmpgateoff gate   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static clamp, size uncritical
xmnbiasoff nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static clamp, size uncritical
xmnsenseoff sense enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ keeps the sense node defined when off

*------------------------------------------------------------------------------
* Output mirrors
*------------------------------------------------------------------------------

xmncp      ibias_cp  nbias vss  vss  sky130_fd_pr__nfet_01v8 w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 1.5x, 30 uA, so the pump's 6.25x gives Icp 188 uA
xmnvco     ibias_vco nbias vss  vss  sky130_fd_pr__nfet_01v8 w=40   l=2    nf=5 ad=11.6 as=11.6 pd=82.9  ps=82.9  $ 5x, 100 uA, saturated down to 0.35 V

*------------------------------------------------------------------------------
* Preset level
*------------------------------------------------------------------------------

* vmid sits at 0.42 of vdd, about 0.76 V, where the reach of the bands near
* 2.40 GHz is centred over the pump's range, because the curves flatten
* toward 1.4 V. About 3.4 kohm at vmid sets the filter preset within about
* 1 us, so the divider draws 125 uA.
xmpmid     mtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 200 ohm on, trimmed out of xrmid1
xrmid1     mtop   vmid   vss         sky130_fd_pr__res_high_po w=2.85 l=67.8                                  $ 8.12 kohm less the switch
xrmid2     vmid   vss    vss         sky130_fd_pr__res_high_po w=2.85 l=50.4                                  $ 5.88 kohm
xcmid      vmid   vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ 2 pF takes the first charge of C2 and C3

*------------------------------------------------------------------------------
* Varactor levels
*------------------------------------------------------------------------------

* Each follower is one varactor finger geometry with its body at vss, so vvar
* falls by the varactor's own threshold, body effect included, and the turn-on
* point vvar + Vth stays a fixed fraction of vdd.
xmnrep1    vdd    vfix1  vvar1  vss  sky130_fd_pr__nfet_01v8 w=24   l=0.5  nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ varactor finger of 6 um by 0.5 um
xrvar1     vvar1  vss    vss         sky130_fd_pr__res_high_po w=0.35 l=130                                   $ 130 kohm, under 1 uA near threshold
xcvar1a    vvar1  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ 10 pF in five 2 pF units, holds the rail against vtune in the loop band
xcvar1b    vvar1  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar1c    vvar1  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar1d    vvar1  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar1e    vvar1  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit

xmnrep2    vdd    vfix2  vvar2  vss  sky130_fd_pr__nfet_01v8 w=24   l=0.5  nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ varactor finger of 6 um by 0.5 um
xrvar2     vvar2  vss    vss         sky130_fd_pr__res_high_po w=0.35 l=200                                   $ 200 kohm, 2 uA
xcvar2a    vvar2  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ 10 pF in five 2 pF units, holds the rail against vtune in the loop band
xcvar2b    vvar2  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar2c    vvar2  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar2d    vvar2  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit
xcvar2e    vvar2  vss                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                 $ decoupling unit

.ends bias
