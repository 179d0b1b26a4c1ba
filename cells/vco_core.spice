*------------------------------------------------------------------------------
* vco_core.spice  Complementary LC VCO core, bank and varactors
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Bank unit
*------------------------------------------------------------------------------

* The switch nodes a and b are biased from outside the unit, one resistor
* pair for each bit, so that the bias loss stays that of five pairs.

.subckt vco_core_bankunit tp tn a b sw vss

xcap_p     tp   a    sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45                                              $ 26 fF a side, 13 fF in series when on
xswitch    a    sw   b    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ Lmin, 190 ohm on at tt, unit Q near 27 at 2.4 GHz
xcap_n     tn   b    sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45                                              $ matches xcap_p

.ends vco_core_bankunit

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------

.subckt vco_core tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss

* Cross-coupled pairs
* At ss, 1.71 V and -40 C the nfet threshold (0.73 V) and that of a 0.3 um
* pfet (1.08 V) together exceed the supply, and pairs of that length carry
* 26 uA at the DC balance point, with gm_n + gm_p of 1.2 mS against the
* 3.4 mS that the tank's loss needs to start. The pfets are therefore drawn
* at Lmin, where their threshold is lower, and gm_n + gm_p rises to 8.1 mS
* there. The price is more flicker noise in the pfets, which the tail filter
* keeps from reaching the tank at the crossover.
xpair_np   tp     tn     vss    vss    sky130_fd_pr__nfet_01v8 w=72  l=0.3 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96 $ 2x Lmin for flicker up-conversion
xpair_nn   tn     tp     vss    vss    sky130_fd_pr__nfet_01v8 w=72  l=0.3 nf=12 ad=20.88 as=20.88 pd=150.96 ps=150.96 $ matches xpair_np
xpair_pp   tp     tn     ptail  ptail  sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=24 ad=41.76 as=41.76 pd=301.92 ps=301.92 $ Lmin for start-up at ss and -40 C, 2x the nfet for hole mobility, body at ptail to avoid body effect
xpair_pn   tn     tp     ptail  ptail  sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=24 ad=41.76 as=41.76 pd=301.92 ps=301.92 $ matches xpair_pp

* Tail mirror, 22 fingers against one
xmirror    ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=30  l=0.5 nf=1  ad=8.7   as=8.7   pd=60.58  ps=60.58  $ 100 uA at 0.2 V overdrive, 0.5 um for output resistance
xtail      ptail  tailgate vdd  vdd    sky130_fd_pr__pfet_01v8 w=660 l=0.5 nf=22 ad=191.4 as=191.4 pd=1332.76 ps=1332.76 $ 22 fingers of the mirror for 2.2 mA, 0.35 to 0.39 V across it in oscillation

* Tail gate filter
* The tail turns current into frequency at -34 MHz/mA at tt and up to
* -68 MHz/mA at ff and -40 C with passives high, and the bias reference
* reaches it multiplied by 110, so the gate is filtered near 5 kHz, far below
* the loop band. A large resistor is used because its own noise above the
* corner falls as 1/sqrt(R). With 16 pF that noise still made a third of the
* core's phase noise at 1 MHz at ff, -40 C with passives high, hence 32 pF.
xgate_r    ibias  tailgate vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                   $ 1 Mohm
xgate_c1   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ 32 pF in sixteen 2 pF units, to vdd so the gate follows the source
xgate_c2   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c3   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c4   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c5   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c6   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c7   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c8   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c9   tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c10  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c11  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c12  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c13  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c14  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c15  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit
xgate_c16  tailgate vdd          sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ gate filter unit

* Filter bypass at start-up
* The 32 us time constant would hold the tail off for tens of microseconds
* after en rises, so a transmission gate shorts the filter resistor until the
* one-shot below has timed out, about 2 us later. The bias reference takes
* up to about 1 us to come up at ss and -40 C, and the gate must follow it
* before the bypass opens.
xshot_r    en     shot   vss           sky130_fd_pr__res_high_po w=0.35 l=500                                    $ 500 kohm
xshot_c1   shot   vss                  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ 6 pF in three 2 pF units, 3 us with xshot_r
xshot_c2   shot   vss                  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ one-shot unit
xshot_c3   shot   vss                  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                  $ one-shot unit
xshot_n1   fast   shot   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, trips at half vdd
xshot_p1   fast   shot   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xshot_n2   fastb  fast   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement for the pfet of the gate
xshot_p2   fastb  fast   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the pfet of the gate
xbypass_n  ibias  fast   tailgate vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ a few kohm, settles the 32 pF within 0.2 us
xbypass_p  ibias  fastb  tailgate vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ passes vdd while the core is disabled

* Tail filter
* The tail's own noise, and the mirror's, is shorted at the tail node before
* it can modulate the pairs.
xcap_tail  ptail  vss    sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                              $ 2.47 pF, 27 ohm at 2.4 GHz against 1/gm of the pairs

* Disable
xdisable   ibias  en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ holds the mirror gate within 0.1 V of vdd against the 100 uA sink

* Fixed tank capacitance
xcap_fixed tp     tn     sky130_fd_pr__cap_mim_m3_1 w=10.2  l=10.2                                         $ 0.21 pF, centres code 16 near 2.40 GHz at vtune 0.9 V on the extracted tank

*------------------------------------------------------------------------------
* Varactors
*------------------------------------------------------------------------------

* Each gate takes vtune through its own poly resistor and sees the tank
* through a MIM, so vtune can sit above the tank's common mode. Source and
* drain of group 1 sit at vvar1 and of group 2 at vvar2, which spreads the
* two turn-on points across the 0.4 to 1.4 V window.

* Group 1
xcouple_1p tp      gate_1p sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25                                     $ 0.26 pF, equal to the varactor's inversion capacitance
xfeed_1p   vtune   gate_1p vss   sky130_fd_pr__res_high_po w=0.35 l=11.5                                   $ 12.4 kohm, 10.6 to 14.4 kohm over corners
xvar_1p    vvar1   gate_1p vvar1 vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 1 um keeps overlap small against the gate area
xcouple_1n tn      gate_1n sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25                                     $ matches xcouple_1p
xfeed_1n   vtune   gate_1n vss   sky130_fd_pr__res_high_po w=0.35 l=11.5                                   $ matches xfeed_1p
xvar_1n    vvar1   gate_1n vvar1 vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches xvar_1p

* Group 2
xcouple_2p tp      gate_2p sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25                                     $ matches group 1
xfeed_2p   vtune   gate_2p vss   sky130_fd_pr__res_high_po w=0.35 l=11.5                                   $ matches group 1
xvar_2p    vvar2   gate_2p vvar2 vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches group 1
xcouple_2n tn      gate_2n sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25                                     $ matches group 1
xfeed_2n   vtune   gate_2n vss   sky130_fd_pr__res_high_po w=0.35 l=11.5                                   $ matches group 1
xvar_2n    vvar2   gate_2n vvar2 vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches group 1

*------------------------------------------------------------------------------
* Bank
*------------------------------------------------------------------------------

* A set bit closes its switches, and its switch nodes sit at bank_on. A
* clear bit's nodes sit at bank_off, near mid-supply, and swing with the tank
* by up to 0.8 V through the MIMs. The nodes then stay between 0 V and 1.95 V
* against the grounded gate, so the junctions stay reverse-biased and the
* switch off. A set switch's nodes sit 0.1 V above ground, which its swing
* and the tank's common-mode ripple never take below 0 V, so its gate sees
* less than vdd against drain and source.

* Bank levels
xlevel_top vdd      bank_off vss  sky130_fd_pr__res_high_po w=0.35 l=190                                    $ 191 kohm, bank_off at 0.52 vdd
xlevel_mid bank_off bank_on  vss  sky130_fd_pr__res_high_po w=0.35 l=184                                    $ 185 kohm
xlevel_bot bank_on  vss      vss  sky130_fd_pr__res_high_po w=0.35 l=21                                     $ 22 kohm, bank_on at 0.055 vdd, 4.5 uA through the ladder
xlevel_c1  bank_off vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                   $ 2 pF, holds the level against the nodes' ripple
xlevel_c2  bank_on  vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                   $ 2 pF, as xlevel_c1

* Bit inverters
* The pfets sit in their own well at bank_off, so that no body effect adds
* to their threshold.
xinv_n0    bbar0  b0     bank_on  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, loaded only by two bias resistors
xinv_p0    bbar0  b0     bank_off bank_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet
xinv_n1    bbar1  b1     bank_on  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bit 0
xinv_p1    bbar1  b1     bank_off bank_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as bit 0
xinv_n2    bbar2  b2     bank_on  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bit 0
xinv_p2    bbar2  b2     bank_off bank_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as bit 0
xinv_n3    bbar3  b3     bank_on  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bit 0
xinv_p3    bbar3  b3     bank_off bank_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as bit 0
xinv_n4    bbar4  b4     bank_on  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bit 0
xinv_p4    bbar4  b4     bank_off bank_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as bit 0

* Switch-node bias
xbias_p0   swp0   bbar0  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ 53 kohm, ten pairs load the tank by under 4 %
xbias_n0   swn0   bbar0  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_p1   swp1   bbar1  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_n1   swn1   bbar1  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_p2   swp2   bbar2  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_n2   swn2   bbar2  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_p3   swp3   bbar3  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_n3   swn3   bbar3  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_p4   swp4   bbar4  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0
xbias_n4   swn4   bbar4  vss    sky130_fd_pr__res_high_po w=0.35 l=52                                      $ as xbias_p0

* Switch gate filters
* The switches' gate capacitance couples the tank's ripple back onto the bit
* lines, 30 mV above vdd at ff_cold through a 300 ohm driver. Each gate line
* is therefore filtered inside the core, so that a set switch's gate stays at
* vdd whatever the driver's impedance.
xbit_r0    b0     bsw0   vss    sky130_fd_pr__res_high_po w=0.35 l=10                                      $ 11 kohm, 6 ns with xbit_c0 against microseconds between band steps
xbit_c0    bsw0   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         $ 0.5 pF, 66 ohm at twice the carrier
xbit_r1    b1     bsw1   vss    sky130_fd_pr__res_high_po w=0.35 l=10                                      $ as bit 0
xbit_c1    bsw1   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         $ as bit 0
xbit_r2    b2     bsw2   vss    sky130_fd_pr__res_high_po w=0.35 l=10                                      $ as bit 0
xbit_c2    bsw2   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         $ as bit 0
xbit_r3    b3     bsw3   vss    sky130_fd_pr__res_high_po w=0.35 l=10                                      $ as bit 0
xbit_c3    bsw3   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         $ as bit 0
xbit_r4    b4     bsw4   vss    sky130_fd_pr__res_high_po w=0.35 l=10                                      $ as bit 0
xbit_c4    bsw4   vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         $ as bit 0

* Bit 0
xbank0_0   tp tn swp0 swn0 bsw0 vss vco_core_bankunit

* Bit 1
xbank1_0   tp tn swp1 swn1 bsw1 vss vco_core_bankunit
xbank1_1   tp tn swp1 swn1 bsw1 vss vco_core_bankunit

* Bit 2
xbank2_0   tp tn swp2 swn2 bsw2 vss vco_core_bankunit
xbank2_1   tp tn swp2 swn2 bsw2 vss vco_core_bankunit
xbank2_2   tp tn swp2 swn2 bsw2 vss vco_core_bankunit
xbank2_3   tp tn swp2 swn2 bsw2 vss vco_core_bankunit

* Bit 3
xbank3_0   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_1   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_2   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_3   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_4   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_5   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_6   tp tn swp3 swn3 bsw3 vss vco_core_bankunit
xbank3_7   tp tn swp3 swn3 bsw3 vss vco_core_bankunit

* Bit 4
xbank4_0   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_1   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_2   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_3   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_4   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_5   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_6   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_7   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_8   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_9   tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_10  tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_11  tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_12  tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_13  tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_14  tp tn swp4 swn4 bsw4 vss vco_core_bankunit
xbank4_15  tp tn swp4 swn4 bsw4 vss vco_core_bankunit

* Bit 4 node trim
* Bits 0 to 3 share their switch-node buses among fewer units than bit 4, so
* each of their units carries about 1.5 fF more wire load in the drawn bank,
* which makes bit 4 worth 0.9 LSB more than the fifteen units below it. A
* trim on each bit 4 node evens the load.
xtrim_p4   vss    swp4   sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                                        $ 30 fF, about 1.9 fF for each of the 16 units
xtrim_n4   vss    swn4   sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                                        $ as xtrim_p4

.ends vco_core
