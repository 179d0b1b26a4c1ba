*------------------------------------------------------------------------------
* cp.spice  Current-steering charge pump with dummy-branch buffer
*------------------------------------------------------------------------------

.subckt cp up upb dn dnb en hold ibias out vdd vss

* Kvco is negative, so the polarity is reversed: up high sinks Icp from out
* and lowers vtune, dn high sources Icp into out and raises it.

*------------------------------------------------------------------------------
* Switch drive
*------------------------------------------------------------------------------

* Enable
xmpenb     enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static path
xmnenb     enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ static path

* ena = en and not hold
xmpena1    ena1   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, twice the nfet
xmpena2    ena    hold   ena1   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair
xmnena1    ena    enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum
xmnena2    ena    hold   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum
xmpdis     dis    ena    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives two gates
xmndis     dis    ena    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ drives two gates

* Each switch pair is driven by one NOR and one NAND from the complementary
* inputs, so the on and off gates see one gate delay each. Rise and fall are
* matched, because a slow nfet-switch gate leaves the pfet switch on longer
* and pumps 4 fC a cycle into out.

* dn_on = dn and ena (NOR of dnb and dis)
xmpdnon1   dnon1  dis    vdd    vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ series pair, rises as fast as the NAND falls
xmpdnon2   dn_on  dnb    dnon1  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ series pair, rises as fast as the NAND falls
xmndnon1   dn_on  dnb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches the NAND pull-down
xmndnon2   dn_on  dis    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches the NAND pull-down

* dn_off = not (dn and ena)
xmpdnoff1  dn_off dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ rises as fast as the NOR falls
xmpdnoff2  dn_off ena    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ rises as fast as the NOR falls
xmndnoff1  dn_off dn     dnoff1 vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair
xmndnoff2  dnoff1 ena    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair

* up_on = up and ena (NOR of upb and dis)
xmpupon1   upon1  dis    vdd    vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ series pair, rises as fast as the NAND falls
xmpupon2   up_on  upb    upon1  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ series pair, rises as fast as the NAND falls
xmnupon1   up_on  upb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches the NAND pull-down
xmnupon2   up_on  dis    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches the NAND pull-down

* up_off = not (up and ena)
xmpupoff1  up_off up     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ rises as fast as the NOR falls
xmpupoff2  up_off ena    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ rises as fast as the NOR falls
xmnupoff1  up_off up     upoff1 vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair
xmnupoff2  upoff1 ena    vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair

*------------------------------------------------------------------------------
* Current mirrors
*------------------------------------------------------------------------------

xmpdiode   ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=11.6 as=11.6 pd=82.32  ps=82.32  $ 30 uA at 0.75 uA per square, low Vdsat
xmpsource  source ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=253.75 l=1  nf=25 ad=73.59 as=73.59 pd=522.0 ps=522.0 $ 6.25x, 188 uA; 1.5 % wide for the drain-voltage loss
xmpcopy    ncopy  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=11.6 as=11.6 pd=82.32  ps=82.32  $ 1x into the nfet diode
xmndiode   ncopy  ncopy  vss    vss  sky130_fd_pr__nfet_01v8 w=32.3 l=2    nf=4  ad=9.37 as=9.37 pd=66.92  ps=66.92  $ 30 uA; 1 % wide to centre the sink on the source
xmnsink    sink   ncopy  vss    vss  sky130_fd_pr__nfet_01v8 w=200  l=2    nf=25 ad=58.0 as=58.0 pd=414.5  ps=414.5  $ 6.25x, 188 uA

*------------------------------------------------------------------------------
* Steering switches
*------------------------------------------------------------------------------

xmpswout   out    dn_off source vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 90 mV drop at 188 uA
xmpswdum   dummy  dn_on  source vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches xmpswout
xmnswout   out    up_on  sink   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 90 mV drop at 188 uA
xmnswdum   dummy  up_off sink   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches xmnswout

*------------------------------------------------------------------------------
* Dummy-branch buffer
*------------------------------------------------------------------------------

* Two unity-gain amplifiers share the dummy node as output. The nfet pair
* covers the upper half of the range and the pfet pair the lower half.
* Lmin pfets are used on purpose, because longer pfets need over 1 V of gate
* drive and would leave no range at 1.71 V.

* nfet pair, pfet mirror load
xmnin1     nload  out    ntail  vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ weak inversion, low Vgs
xmnin2     dummy  dummy  ntail  vss  sky130_fd_pr__nfet_01v8 w=20   l=0.5  nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ matches xmnin1
xmpload1   nload  nload  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ Lmin and wide, so nload stays high
xmpload2   dummy  nload  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ matches xmpload1
xmntail    ntail  ncopy  vss    vss  sky130_fd_pr__nfet_01v8 w=32   l=2    nf=4  ad=9.28 as=9.28 pd=66.32  ps=66.32  $ 30 uA

* pfet pair, nfet mirror load
xmpin1     pload  out    ptail  vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ Lmin, lowest pfet threshold
xmpin2     dummy  dummy  ptail  vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2 ad=5.8  as=5.8  pd=41.16 ps=41.16 $ matches xmpin1
xmnload1   pload  pload  vss    vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 1.9 uA per square
xmnload2   dummy  pload  vss    vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches xmnload1
xmptail    ptail  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=11.6 as=11.6 pd=82.32  ps=82.32  $ 1x, 30 uA

* The capacitor is the buffer's dominant pole and absorbs the switching
* charge that the buffer is too slow to follow.
xcdummy    dummy  vss                sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                 $ 1 pF

.ends cp
