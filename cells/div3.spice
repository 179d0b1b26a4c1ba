*------------------------------------------------------------------------------
* div3.spice  Divide-by-three to the feedback clock
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* TSPC flip-flop with reset
*------------------------------------------------------------------------------

.subckt div3_flop d clk rst q vdd vss

Xp1a  s1a  d     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, 300 MHz leaves wide margin
Xp1b  n1   clk   s1a  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack, 300 MHz leaves wide margin
Xn1   n1   d     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Reset removes the precharge and grounds n2, which holds the state node high
* through a static path while the input clock is stopped.
Xp2r  s2a  rst   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack, 2x the nmos
Xp2   n2   clk   s2a  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stack, 2x the nmos
Xn2   n2   n1    s2b  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluation stack, short clk-to-q
Xn2c  s2b  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluation stack, short clk-to-q
Xn2r  n2   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only

Xp3   state n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state node drives the output inverter and d of the next stage
Xn3   state n2   s3a  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack, sets the clock edge
Xn3c  s3a  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack, sets the clock edge

Xpq   q    state vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local load only
Xnq   q    state vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local load only

.ends div3_flop

*------------------------------------------------------------------------------
* Divider
*------------------------------------------------------------------------------

.subckt div3 clk rst q vdd vss

* State sequence 00, 10, 01 on (first, second). q rises on the first clk
* rising edge after rst falls and on every third edge after that.
Xf1   next  clk rst first  vdd vss div3_flop
Xf2   first clk rst second vdd vss div3_flop

* next = first nor second
Xpna  sna  first  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, settles well inside a 3.3 ns period
Xpnb  next second sna  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, settles well inside a 3.3 ns period
Xnna  next first  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnnb  next second vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* output buffer
Xpb1  firstb first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 1 of 2, geometric mean of the flop output and Xpb2
Xnb1  firstb first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1 of 2, geometric mean of the flop output and Xpb2
Xpb2  q    firstb vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ PFD input, logic clock tree and wiring, about 40 fF
Xnb2  q    firstb vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PFD input, logic clock tree and wiring, about 40 fF

.ends div3
