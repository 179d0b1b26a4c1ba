*------------------------------------------------------------------------------
* div2.spice  TSPC divide-by-two with realignment reset
*------------------------------------------------------------------------------

.subckt div2 clk rst q qb vdd vss

*------------------------------------------------------------------------------
* Stage 1, p-latch on the fed-back state
*------------------------------------------------------------------------------

Xp1a  s1a  state vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two-high pmos stack, 2x n1 width
Xp1b  n1   clk   s1a  vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two-high pmos stack, 2x n1 width
Xn1   n1   state vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ single device, half the stack width

*------------------------------------------------------------------------------
* Stage 2, precharged n-stage with reset
*------------------------------------------------------------------------------

* Reset removes the precharge and grounds n2, so the state node is held high by
* a static path and no clock edge can disturb q while rst is high. q rises on
* the first clk rising edge that comes more than about 0.1 ns after rst falls.
* A closer edge is skipped whole and the next one is taken, never a runt.
Xp2r  s2a  rst   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge must finish in half an input period
Xp2   n2   clk   s2a  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge must finish in half an input period
Xn2   n2   n1    s2b  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack, sets the first half of clk-to-q
Xn2c  s2b  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack, sets the first half of clk-to-q
Xn2r  n2   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only

*------------------------------------------------------------------------------
* Stage 3, state node
*------------------------------------------------------------------------------

Xp3   state n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls state high within half an input period
Xn3   state n2   s3a  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ evaluation stack, sets the second half of clk-to-q
Xn3c  s3a  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ evaluation stack, sets the second half of clk-to-q

*------------------------------------------------------------------------------
* Outputs
*------------------------------------------------------------------------------

Xpq   q    state vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next stage clock, about 10 fF
Xnq   q    state vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next stage clock, about 10 fF
Xpqb  qb   q     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light complement, keeps q load low
Xnqb  qb   q     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light complement, keeps q load low

.ends div2
