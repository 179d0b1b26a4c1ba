*------------------------------------------------------------------------------
* div_inbuf.spice  AC-coupled tank sampler for the divider chain
*------------------------------------------------------------------------------

.subckt div_inbuf in out en vdd vss

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------

Xenp  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, speed irrelevant
Xenn  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

*------------------------------------------------------------------------------
* Coupling and self-bias
*------------------------------------------------------------------------------

* Top plate faces the tank so that the bottom-plate parasitic lands on the gate
* node, where it only trims the swing, instead of loading the tank.
Xcc   in   gate  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, several times the stage 1 gate so the gate keeps most of the swing

Xrf   gate mid  vss  sky130_fd_pr__res_high_po w=0.35 l=35 $ about 36 k, high-pass corner far below 2.4 GHz even Miller-reduced

*------------------------------------------------------------------------------
* Stage 1, self-biased
*------------------------------------------------------------------------------

Xp1h  hdr  enb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ header 2x the pull-up so the trip point moves little
Xp1   mid  gate hdr  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ beta matched to n1 for a trip point near vdd/2
Xn1   mid  gate vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets gm and the gate load seen through Xcc
Xn1d  mid  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks mid and gate low when disabled

*------------------------------------------------------------------------------
* Stages 2 and 3
*------------------------------------------------------------------------------

Xp2   sq   mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a little weaker than stage 1 to offset the header drop, 48 to 50 % duty
Xn2   sq   mid  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on mid
Xp3   out  sq   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 60 ps edges into the div2 clock at ss_hot
Xn3   out  sq   vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 60 ps edges into the div2 clock at ss_hot

.ends div_inbuf
